"""Pin stimuli for the macro benches"""

import os
import sys

from . import sequence

EDGE_NS = 0.1
PINS = ["CLK", "EN", "WE", *[f"A{bit}" for bit in range(5)], *[f"D{bit}" for bit in range(sequence.BITS)], "PAIR", "LINK"]


def levels(cycle):
    """Logic level of each data pin during one cycle."""
    values = {"EN": cycle.enable, "WE": cycle.write, "PAIR": cycle.pair, "LINK": cycle.link}
    values |= {f"A{bit}": (cycle.address >> bit) & 1 for bit in range(5)}
    values |= {f"D{bit}": (cycle.data >> bit) & 1 for bit in range(sequence.BITS)}
    return {name: int(bool(value)) for name, value in values.items()}


def waveforms(cycles):
    """Corner points of every pin, as (time in ns, level) lists that start at zero."""
    points = {name: [(0.0, 0)] for name in PINS}

    def move(name, time, level):
        if points[name][-1][1] != level:
            points[name] += [(time, points[name][-1][1]), (time + EDGE_NS, level)]

    for index, cycle in enumerate(cycles):
        edge = sequence.edge_ns(index)
        for name, level in levels(cycle).items():
            move(name, edge - sequence.INPUT_LEAD_NS, level)
        move("CLK", edge, 1)
        move("CLK", edge + sequence.PERIOD_NS / 2, 0)
    return points


def clock_waveform(cycles):
    """Corner points of the clock alone, for benches whose other pins come from the sequencer."""
    return {"CLK": waveforms(cycles)["CLK"]}


def request_word(request):
    """Four hex digits of the request player: mode flag, write, address and data."""
    if request.mode is not None:
        return f"{0x8000 | int(request.mode):04x}"
    if not 0 <= request.data <= sequence.WORD_MASK:
        raise ValueError(f"data {request.data} is not an 8-bit word")
    sequence.decode(request.address)
    return f"{int(request.write) << 14 | request.address << 8 | request.data:04x}"


def request_list(requests):
    return "".join(f"{request_word(request)}\n" for request in requests)


def stop_line(cycles):
    """Transient stop, half a cycle after the last one ends."""
    stop_ns = sequence.edge_ns(len(cycles)) + sequence.PERIOD_NS / 2
    return f".csparam stop_time={stop_ns:.1f}n"


NAMINGS = ("slice", "schematic", "macro")


def storage_node(row, column, naming="slice"):
    """Node of the pair that holds a cell's bit.

    An extracted cell's nets are named by their flattened path: the even column's inside each bit
    where the slice alone is drawn, every cell's inside the macro where the whole macro is."""
    if naming not in NAMINGS:
        raise ValueError(f"naming {naming!r} is none of {', '.join(NAMINGS)}")
    pair, row_in_pair = divmod(row, 2)
    bit, column_in_bit = divmod(column, 2)
    # cell B sits on swapped bitlines, so the bit is on its QB node (QBB of the pair)
    node = "qbb" if row_in_pair else "qa"
    path = [f"xbit{bit}", "xodd" if column_in_bit else "xeven"]
    if not column_in_bit:
        path.append("xcolumn")
    path += [f"xpair{pair}", node]
    if naming == "macro":
        return "xdut." + "_".join(path)
    if naming == "slice" and not column_in_bit:
        return "xdut." + ".".join(path[:2]) + "." + "_".join(path[2:])
    return "xdut." + ".".join(path)


def initial_conditions(cells, naming="slice"):
    """One .ic a cell, on the node that holds its bit."""
    lines = []
    for row, values in enumerate(cells):
        for column, value in enumerate(values):
            if value not in (0, 1):
                raise ValueError(f"cell at row {row}, column {column} holds {value!r}, not a bit")
            node = storage_node(row, column, naming)
            lines.append(f".ic v({node})={'{vdd}' if value else '0'}")
    return lines


def spice(points, title, cells=None, naming="slice"):
    lines = [f"* {title} stimuli, written by measure/stimulus.py from measure/sequence.py"]
    for name, corners in points.items():
        # fixed decimals: a 0.1 ns edge after 1 us must not round onto its own start
        values = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in corners)
        lines.append(f"v{name.lower()}_source {name.lower()}_source 0 pwl({values})")
    if cells is not None:
        # Set every cell at the operating point, without uic, so none is left metastable. One node
        # a cell is enough, and each .ic costs ngspice a scan of the matrix in every iteration.
        lines += initial_conditions(cells, naming)
    return "\n".join(lines) + "\n"


def requests_path(output):
    """The request list sits beside the stimulus, as NAME_requests.memh."""
    folder, file = os.path.split(output)
    return os.path.join(folder, file.replace("_stim.spice", "") + "_requests.memh")


def main(arguments):
    naming = "slice"
    for option in [argument for argument in arguments if argument.startswith("--")]:
        if option[2:] not in NAMINGS:
            sys.exit(f"stimulus: {option} is not an option")
        naming = option[2:]
        arguments.remove(option)
    if len(arguments) != 2 or arguments[0] not in sequence.SEQUENCES:
        sys.exit(f"usage: python3 -m measure.stimulus {{{','.join(sequence.SEQUENCES)}}} OUTPUT [--schematic|--macro]")
    name, output = arguments
    cycles = sequence.SEQUENCES[name]()
    if name in sequence.REQUESTS:
        # the sequencer drives every pin but the clock, from the controller's requests
        requests = sequence.REQUESTS[name]()
        listing = requests_path(output)
        print(f"stimulus: {name}, {len(requests)} requests to {listing}, {len(cycles)} cycles of clock to {output}")
        with open(listing, "w") as stream:
            stream.write(request_list(requests))
        with open(output, "w") as stream:
            stream.write(spice(clock_waveform(cycles), name) + stop_line(cycles) + "\n")
        return
    cells = sequence.CONTENTS[name]() if name in sequence.CONTENTS else None
    print(f"stimulus: {name}, {len(cycles)} cycles" + (" and the array contents" if cells else "") + f", to {output}")
    with open(output, "w") as stream:
        stream.write(spice(waveforms(cycles), name, cells, naming))


if __name__ == "__main__":
    main(sys.argv[1:])
