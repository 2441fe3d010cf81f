"""Pattern checker for the macro"""

import dataclasses
import os
import sys

from . import quiet_cells, sequence, waveform

RAISED_SHARE = 0.5
FULL_SHARE = 0.95

# benches that save a storage node of every cell
QUIET_BENCHES = ("pattern", "workload")


@dataclasses.dataclass
class Errors:
    data: int = 0
    wordline: int = 0
    ctrl: int = 0
    reads: int = 0
    cells: int = 0

    @property
    def total(self):
        return self.data + self.wordline + self.ctrl + self.cells


def data_errors(table, cycles, vdd, delay_ns=sequence.SAMPLE_DELAY_NS):
    """Bits of every read whose latched output is wrong or not at a rail delay_ns after its edge."""
    errors = reads = 0
    for index, cycle in enumerate(cycles):
        if not cycle.read:
            continue
        reads += 1
        for bit in range(sequence.BITS):
            level = waveform.value_at(table, f"q{bit}", sequence.sample_ns(index, delay_ns) * 1e-9)
            wanted = (cycle.expected >> bit) & 1
            errors += not waveform.holds(level, wanted, vdd)
    return errors, reads


def wordline_errors(table, cycles, vdd):
    """Wordlines that the mode table raises and stay short of the rail, or that it leaves low and rise."""
    errors = 0
    for index, cycle in enumerate(cycles):
        start = sequence.edge_ns(index) * 1e-9
        stop = start + sequence.PERIOD_NS * 1e-9
        raised = sequence.rows_raised(cycle)
        for row in range(sequence.ROWS):
            _, peak = waveform.span(table, f"xdut.wl{row}", start, stop)
            errors += peak < FULL_SHARE * vdd if row in raised else peak > RAISED_SHARE * vdd
    return errors


def ctrl_errors(table, cycles, vdd):
    """CTRL lines away from VDD in a linked cycle, or away from ground in a normal one, while CLK is high."""
    errors = 0
    for index, cycle in enumerate(cycles):
        start = sequence.edge_ns(index) * 1e-9
        stop = start + sequence.PERIOD_NS / 2 * 1e-9
        for pair in range(sequence.PAIRS):
            low, high = waveform.span(table, f"xdut.ctrl{pair}", start, stop)
            errors += low < FULL_SHARE * vdd if cycle.link else high > (1 - FULL_SHARE) * vdd
    return errors


def check(table, cycles, vdd, delay_ns=sequence.SAMPLE_DELAY_NS):
    data, reads = data_errors(table, cycles, vdd, delay_ns)
    return Errors(data, wordline_errors(table, cycles, vdd), ctrl_errors(table, cycles, vdd), reads)


def expected_cycles(bench="pattern"):
    """The cycles of the sequence entry that the bench's stimulus was written from."""
    return sequence.SEQUENCES[bench]()


def main(arguments=()):
    bench = arguments[0] if arguments else "pattern"
    if len(arguments) > 1 or bench not in ("pattern", "macro", "workload"):
        sys.exit("usage: python3 -m measure.pattern_check [pattern|macro|workload]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{bench}.txt")
    print(f"{bench}: checking {path}", file=sys.stderr)
    table, cycles, vdd = waveform.read_table(path), expected_cycles(bench), waveform.supply()
    errors = check(table, cycles, vdd, sequence.sample_delay_ns(bench))
    if bench in QUIET_BENCHES:
        errors.cells = quiet_cells.changes(table, cycles, vdd)
    print(f"reads = {errors.reads}")
    print(f"data_errors = {errors.data}")
    print(f"wordline_errors = {errors.wordline}")
    print(f"ctrl_errors = {errors.ctrl}")
    if bench in QUIET_BENCHES:
        print(f"cell_errors = {errors.cells}")
    print(f"errors = {errors.total}")


if __name__ == "__main__":
    main(sys.argv[1:])
