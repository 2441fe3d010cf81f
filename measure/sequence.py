"""Cycle sequences of the macro"""

import dataclasses

PERIOD_NS = 20.0
FIRST_EDGE_NS = 30.0
INPUT_LEAD_NS = 8.0
SAMPLE_DELAY_NS = 15.0
PAIRS = 8
BITS = 8
COLUMNS = 16
ROWS = 16
WORD_MASK = (1 << BITS) - 1


@dataclasses.dataclass(frozen=True)
class Cycle:
    enable: bool
    write: bool = False
    address: int = 0
    data: int = 0
    pair: bool = False
    link: bool = False
    expected: int = None

    @property
    def read(self):
        return self.enable and not self.write


def decode(address):
    """Pair, row in the pair and column in the bit of a five-bit address."""
    if not 0 <= address < 32:
        raise ValueError(f"address {address} is outside 0 to 31")
    return address >> 2, (address >> 1) & 1, address & 1


def rows_raised(cycle):
    """Rows whose wordline the mode table raises in this cycle."""
    if not cycle.enable:
        return set()
    pair, row_in_pair, _ = decode(cycle.address)
    if not cycle.pair:
        return {2 * pair + row_in_pair}
    return {2 * pair, 2 * pair + 1} if cycle.write else {2 * pair}


class Memory:
    """Bit-level behaviour of the array, used to predict every read."""

    def __init__(self, contents=None):
        if contents is None:
            self.cells = [[None] * COLUMNS for _ in range(ROWS)]
        else:
            self.cells = [list(row) for row in contents]

    def apply(self, cycle):
        if not cycle.enable:
            return cycle
        if not 0 <= cycle.data <= WORD_MASK:
            raise ValueError(f"data {cycle.data} is not an 8-bit word")
        _, _, column = decode(cycle.address)
        rows = sorted(rows_raised(cycle))
        if cycle.write:
            for row in rows:
                for bit in range(BITS):
                    self.cells[row][2 * bit + column] = (cycle.data >> bit) & 1
            return cycle
        values = [self.cells[rows[0]][2 * bit + column] for bit in range(BITS)]
        if None in values:
            raise ValueError(f"a read of address {cycle.address} reaches a cell never written")
        word = sum(value << bit for bit, value in enumerate(values))
        return dataclasses.replace(cycle, expected=word)


def predicted(cycles, contents=None):
    memory = Memory(contents)
    return [memory.apply(cycle) for cycle in cycles]


def checkerboard(address):
    pair, row_in_pair, column = decode(address)
    return WORD_MASK if (row_in_pair + column) % 2 else 0


def cell_of(row, column):
    """Word address and bit of the cell at a row and column of the array."""
    pair, row_in_pair = divmod(row, 2)
    bit, column_in_bit = divmod(column, 2)
    return pair << 2 | row_in_pair << 1 | column_in_bit, bit


def contents(word):
    """Array contents that hold word(address) at every address."""
    cells = [[None] * COLUMNS for _ in range(ROWS)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            address, bit = cell_of(row, column)
            cells[row][column] = (word(address) >> bit) & 1
    return cells


@dataclasses.dataclass(frozen=True)
class Request:
    """One controller request: an access, or a mode request when mode is not None."""
    write: bool = False
    address: int = 0
    data: int = 0
    mode: bool = None


# rising edges that the request player holds rst_n low, and the sequencer's reset synchroniser
RESET_CYCLES = 2
SYNCHRONISER_CYCLES = 2


def pattern_requests():
    """Checkerboard in normal mode, a request for dependable mode, then both directions in it."""
    words = [pair << 2 | column for pair in range(PAIRS) for column in range(2)]
    requests = [Request(True, address, checkerboard(address)) for address in range(32)]
    requests += [Request(False, address) for address in range(32)]
    requests.append(Request(mode=True))
    requests += [Request(False, address) for address in words]
    requests += [Request(True, address, WORD_MASK ^ checkerboard(address)) for address in words]
    requests += [Request(False, address) for address in words]
    return requests


def schedule(requests, contents=None):
    """Pin cycles that the sequencer issues for a request list, one a rising edge, with every read predicted.

    The sequencer launches the pins of rising edge n at the falling edge before it. Pins that an EN-low
    cycle does not set keep their last values, as the sequencer's registers do."""
    memory = Memory(contents)
    pins = Cycle(enable=False)
    cycles = []

    def issue(**changes):
        nonlocal pins
        pins = memory.apply(dataclasses.replace(pins, expected=None, **changes))
        cycles.append(pins)

    # reset, the synchroniser, and the cycle in which ready first rises
    for _ in range(RESET_CYCLES + SYNCHRONISER_CYCLES + 1):
        issue(enable=False)

    dependable = False
    for request in requests:
        if request.mode is None:
            # dependable mode ignores the row bit of the controller's address
            address = request.address & ~2 if dependable else request.address
            data = request.data if request.write else pins.data
            issue(enable=True, write=request.write, address=address, data=data)
            continue
        if request.mode == dependable:
            raise ValueError(f"a request for the mode already held, {'dependable' if dependable else 'normal'}")

        # the request's own cycle, in which no access is presented
        issue(enable=False)
        if request.mode:
            # copy each row A word to row B, the write taking the word just read
            for pair in range(PAIRS):
                for column in range(2):
                    source = pair << 2 | column
                    issue(enable=True, write=False, address=source)
                    issue(enable=True, write=True, address=source | 2, data=pins.expected)
        issue(enable=False, pair=request.mode, link=request.mode)
        dependable = request.mode
    return cycles


def pattern():
    """The pattern's requests as the sequencer issues them, from the same entry that the stimulus plays."""
    return schedule(REQUESTS["pattern"]())


READ_TARGET, READ_OTHER = 0b00000, 0b11100


def read_contents():
    """Ones in the target word, zeros in the rest of its columns, the inverse in the other columns."""
    def word(address):
        partner = address & ~1 | READ_TARGET & 1
        value = WORD_MASK if partner == READ_TARGET else 0
        return value if address == partner else WORD_MASK ^ value
    return contents(word)


def read_sequence():
    """Reads that toggle Q, of a cell against a column of opposite data."""
    cycles = [Cycle(enable=False)]
    cycles += [Cycle(True, False, address) for address in (READ_TARGET, READ_OTHER, READ_TARGET, READ_OTHER)]
    return predicted(cycles, read_contents())


def power_sequence():
    """Alternating writes and reads of changing words."""
    cycles = [Cycle(enable=False)]
    for step in range(5):
        address = (7 * step + 3) % 32
        cycles.append(Cycle(True, True, address, 0x55 if step % 2 else 0xAA))
        cycles.append(Cycle(True, False, address))
    return predicted(cycles)


# Every macro bench read returns the macro word or its inverse, opposite to the read before, so that
# each read moves every bit of Q and the sample at the access limit times all eight outputs.
MACRO_WORD = 0x5A

# pairs written in dependable mode (even word, odd word, odd word, even word), and pairs only read
MACRO_LINKED_PAIRS = (2, 5, 3, 4)
MACRO_READ_PAIRS = (1, 6)


def macro_contents():
    """Rows A and B equal in every pair, so that the pairs can be linked without the copy.

    Even words hold the macro word and odd words its inverse, except the words that the first two
    dependable writes flip."""
    inverted = {(MACRO_LINKED_PAIRS[0], 0), (MACRO_LINKED_PAIRS[1], 1)}

    def word(address):
        pair, _, column = decode(address)
        return MACRO_WORD ^ WORD_MASK * (column ^ ((pair, column) in inverted))
    return contents(word)


def macro_sequence():
    """Both data into every column in each mode, rows 0, 1, 14 and 15, and row B read alone after dependable writes.

    Each write flips every cell that it reaches, and every wordline rises at least once."""
    word, inverse = MACRO_WORD, MACRO_WORD ^ WORD_MASK
    last = PAIRS - 1

    def at(pair, row_in_pair, column):
        return pair << 2 | row_in_pair << 1 | column

    cycles = [Cycle(enable=False)]

    # flip row 0's even word and back, reading row 1 while the pair differs
    cycles += [Cycle(True, True, at(0, 0, 0), inverse), Cycle(True, False, at(0, 1, 0)),
               Cycle(True, False, at(0, 0, 0)), Cycle(True, True, at(0, 0, 0), word),
               Cycle(True, False, at(0, 0, 0))]

    # flip row 15's odd word and back, reading row 14 while the pair differs
    cycles += [Cycle(True, True, at(last, 1, 1), word), Cycle(True, False, at(last, 0, 1)),
               Cycle(True, False, at(last, 1, 1)), Cycle(True, True, at(last, 1, 1), inverse),
               Cycle(True, False, at(last, 1, 1))]

    # raise PAIR and LINK in a cycle with EN low, every pair's rows equal again
    linked = {"pair": True, "link": True}
    cycles.append(Cycle(False, **linked))

    # dependable writes, each read back through row A; two of them with A1 high, which the mode ignores
    first_even, first_odd, second_odd, second_even = MACRO_LINKED_PAIRS
    cycles += [Cycle(True, True, at(first_even, 0, 0), word, **linked),
               Cycle(True, False, at(first_even, 0, 0), **linked),
               Cycle(True, True, at(first_odd, 1, 1), inverse, **linked),
               Cycle(True, False, at(first_odd, 0, 1), **linked),
               Cycle(True, True, at(second_odd, 0, 1), word, **linked),
               Cycle(True, False, at(second_odd, 1, 1), **linked),
               Cycle(True, True, at(second_even, 0, 0), inverse, **linked),
               Cycle(True, False, at(second_even, 0, 0), **linked)]

    # lower PAIR and LINK in a cycle with EN low, then read each dependable write's row B alone
    cycles.append(Cycle(False))
    cycles += [Cycle(True, False, at(first_even, 1, 0)), Cycle(True, False, at(first_odd, 1, 1)),
               Cycle(True, False, at(second_odd, 1, 1)), Cycle(True, False, at(second_even, 1, 0))]

    # raise the wordlines of the pairs not yet reached
    for pair in MACRO_READ_PAIRS:
        cycles += [Cycle(True, False, at(pair, 0, 0)), Cycle(True, False, at(pair, 1, 1))]
    return predicted(cycles, macro_contents())


def workload_requests():
    """The random workload's requests, kept in a module of their own."""
    from . import workload
    return workload.requests()


def workload_sequence():
    return schedule(workload_requests())


SEQUENCES = {"pattern": pattern, "read": read_sequence, "power": power_sequence, "macro": macro_sequence,
             "workload": workload_sequence}

# benches whose pins the sequencer drives from the controller's requests
REQUESTS = {"pattern": pattern_requests, "workload": workload_requests}

# benches that set the array by initial conditions rather than by writes
CONTENTS = {"read": read_contents, "macro": macro_contents}


def edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


# the macro bench samples Q at the access limit, the others late in the cycle
SAMPLE_DELAYS_NS = {"macro": 5.0}


def sample_delay_ns(bench):
    return SAMPLE_DELAYS_NS.get(bench, SAMPLE_DELAY_NS)


def sample_ns(index, delay_ns=SAMPLE_DELAY_NS):
    return edge_ns(index) + delay_ns
