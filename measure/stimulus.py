"""Pin stimuli for the macro benches"""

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


def spice(points, title):
    lines = [f"* {title} stimuli, written by measure/stimulus.py from measure/sequence.py"]
    for name, corners in points.items():
        # fixed decimals: a 0.1 ns edge after 1 us must not round onto its own start
        values = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in corners)
        lines.append(f"v{name.lower()}_source {name.lower()}_source 0 pwl({values})")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in sequence.SEQUENCES:
        sys.exit(f"usage: python3 -m measure.stimulus {{{','.join(sequence.SEQUENCES)}}} OUTPUT")
    name, output = arguments
    cycles = sequence.SEQUENCES[name]()
    print(f"stimulus: {name}, {len(cycles)} cycles, to {output}")
    with open(output, "w") as stream:
        stream.write(spice(waveforms(cycles), name))


if __name__ == "__main__":
    main(sys.argv[1:])
