"""Read-back checker of the column slice bench"""

import os
import sys

from . import slice_sequence, waveform


def errors(table, cycles, vdd):
    """Reads whose latched output is wrong or not at a rail at the sample time, and the number of reads."""
    wrong = reads = 0
    for index, cycle in enumerate(cycles):
        if not cycle.read:
            continue
        reads += 1
        level = waveform.value_at(table, "q", slice_sequence.sample_ns(index) * 1e-9)
        wrong += not waveform.holds(level, cycle.expected, vdd)
    return wrong, reads


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "slice.txt")
    print(f"slice: checking {path}", file=sys.stderr)
    wrong, reads = errors(waveform.read_table(path), slice_sequence.cycles(), waveform.supply())
    print(f"reads = {reads}")
    print(f"errors = {wrong}")


if __name__ == "__main__":
    main()
