"""Cycles and control edges of the column slice bench"""

import dataclasses
import sys

ROWS = 16
PAIRS = 8
PERIOD_NS = 20.0
FIRST_EDGE_NS = 30.0
DATA_LEAD_NS = 8.0
SAMPLE_DELAY_NS = 15.0
EDGE_NS = 0.1

# control edges after the cycle's start, in ns, set near the macro's own timing at ss_cold
PRECHARGE_OFF_NS = 0.2
WRITE_ENABLE_ON_NS = 0.4
WORDLINE_ON_NS = 0.6
ROW_B_LAG_NS = 0.4
SENSE_NS = 1.2
READ_PRECHARGE_NS = 2.0
WORDLINE_WRITE_OFF_NS = 3.0
WRITE_ENABLE_OFF_NS = 3.4
WRITE_PRECHARGE_NS = 3.8
SENSE_OFF_NS = 10.0

LINES = ["pre_n", "sae", "wen", "d", "ctrl", *[f"wl{row}" for row in range(ROWS)]]


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str = "idle"
    rows: tuple = ()
    data: int = 0
    link: bool = False
    expected: int = None

    @property
    def read(self):
        return self.kind == "read"


def first_data(row):
    """Rows A and B of every pair differ, and neighbouring pairs differ."""
    return (row % 2) ^ (row // 2 % 2)


def cycles():
    """Normal writes and reads, entry by copying row A to row B, dependable reads and writes, exit."""
    stored = [None] * ROWS
    sequence = [Cycle()]

    def write(rows, data, link=False):
        for row in rows:
            stored[row] = data
        sequence.append(Cycle("write", tuple(rows), data, link))

    def read(row, link=False):
        if stored[row] is None:
            raise ValueError(f"row {row} is read before it is written")
        sequence.append(Cycle("read", (row,), 0, link, stored[row]))

    # checkerboard in normal mode
    for row in range(ROWS):
        write([row], first_data(row))
    for row in range(ROWS):
        read(row)

    # copy row A to row B of each pair
    for pair in range(PAIRS):
        read(2 * pair)
        write([2 * pair + 1], stored[2 * pair])

    # link with no access, then read, invert and read again
    sequence.append(Cycle(link=True))
    for pair in range(PAIRS):
        read(2 * pair, link=True)
    for pair in range(PAIRS):
        write([2 * pair, 2 * pair + 1], 1 - stored[2 * pair], link=True)
    for pair in range(PAIRS):
        read(2 * pair, link=True)

    # unlink and read both rows of every pair
    sequence.append(Cycle())
    for row in range(ROWS):
        read(row)
    return sequence


def edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def sample_ns(index):
    return edge_ns(index) + SAMPLE_DELAY_NS


def pulses(cycle):
    """Each line's high windows in one cycle, in ns after its start."""
    windows = {line: [] for line in LINES}
    if cycle.kind == "idle":
        return windows
    if cycle.read:
        windows["pre_n"].append((PRECHARGE_OFF_NS, READ_PRECHARGE_NS))
        windows["sae"].append((SENSE_NS, SENSE_OFF_NS))
        windows[f"wl{cycle.rows[0]}"].append((WORDLINE_ON_NS, SENSE_NS))
        return windows
    windows["pre_n"].append((PRECHARGE_OFF_NS, WRITE_PRECHARGE_NS))
    windows["wen"].append((WRITE_ENABLE_ON_NS, WRITE_ENABLE_OFF_NS))
    for order, row in enumerate(sorted(cycle.rows)):
        windows[f"wl{row}"].append((WORDLINE_ON_NS + order * ROW_B_LAG_NS, WORDLINE_WRITE_OFF_NS))
    return windows


def waveforms(sequence):
    """Corner points of every line, as (time in ns, level) lists that start at zero."""
    points = {line: [(0.0, 0)] for line in LINES}

    def move(line, time, level):
        if points[line][-1][1] != level:
            if time <= points[line][-1][0]:
                raise ValueError(f"{line} moves at {time} ns, not after its last corner")
            points[line] += [(time, points[line][-1][1]), (time + EDGE_NS, level)]

    for index, cycle in enumerate(sequence):
        start = edge_ns(index)
        move("d", start - DATA_LEAD_NS, cycle.data if cycle.kind == "write" else points["d"][-1][1])
        move("ctrl", start - DATA_LEAD_NS, int(cycle.link))
        for line, windows in pulses(cycle).items():
            for rise, fall in windows:
                move(line, start + rise, 1)
                move(line, start + fall, 0)
    return points


def spice(points):
    lines = ["* column slice stimuli, written by measure/slice_sequence.py"]
    for line, corners in points.items():
        values = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in corners)
        lines.append(f"v{line}_source {line}_source 0 pwl({values})")
    stop = edge_ns(len(cycles()))
    lines.append(f".param stop_time={stop:.1f}n")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m measure.slice_sequence OUTPUT")
    sequence = cycles()
    print(f"slice stimulus: {len(sequence)} cycles, to {arguments[0]}")
    with open(arguments[0], "w") as stream:
        stream.write(spice(waveforms(sequence)))


if __name__ == "__main__":
    main(sys.argv[1:])
