"""Read access and bitline split of the read bench"""

import os
import sys

import numpy

from . import sequence, waveform

# the clock pin crosses half supply within this much of its source edge
EDGE_WINDOW_NS = 1.0

# bits whose selected bitlines the read bench saves
SPLIT_BITS = (0, 7)


class ReadError(ValueError):
    """A read that returned the wrong word, or whose access or split can't be timed."""


def crossings(times, values, level):
    """Times at which a waveform crosses a level, either way, by linear interpolation."""
    above = values > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def first_rise(table, name, start, stop, half):
    """First rising crossing of half supply between two times, the ends included, or None."""
    times, values = table["time"], waveform.column(table, name)
    rising = [time for time in crossings(times, values, half)
              if start <= time <= stop and numpy.interp(time + 1e-12, times, values) > half]
    return rising[0] if rising else None


def clock_edge(table, nominal_ns, half):
    """Rising crossing of the clock pin near a source edge."""
    edge = first_rise(table, "clk_pin", (nominal_ns - EDGE_WINDOW_NS) * 1e-9, (nominal_ns + EDGE_WINDOW_NS) * 1e-9,
                      half)
    if edge is None:
        raise ReadError(f"the clock pin never rises through half supply near {nominal_ns} ns")
    return edge


def last_crossing(table, name, start, stop, half):
    """Last crossing of half supply between two times, or None."""
    times = table["time"]
    found = [time for time in crossings(times, waveform.column(table, name), half) if start < time <= stop]
    return found[-1] if found else None


def wrong_words(table, cycles, vdd):
    """Every read whose output does not hold the expected word at the next rising edge."""
    problems = []
    for index, cycle in enumerate(cycles):
        if not cycle.read:
            continue
        deadline = sequence.edge_ns(index + 1) * 1e-9
        for bit in range(sequence.BITS):
            level = waveform.value_at(table, f"q{bit}", deadline)
            wanted = (cycle.expected >> bit) & 1
            if not waveform.holds(level, wanted, vdd):
                problems.append(f"the read at {sequence.edge_ns(index):.0f} ns leaves Q{bit} at {level:.3f} V "
                                f"at the next edge, where {wanted} is expected")
    return problems


def timed_reads(cycles):
    """Index of every read that follows a known word, with that word."""
    previous = None
    for index, cycle in enumerate(cycles):
        if not cycle.read:
            continue
        if previous is not None:
            yield index, cycle, previous
        previous = cycle.expected


def access_ns(table, cycles, vdd):
    """Clock edge to the last crossing of half supply before the next edge, the worst bit of every timed read.

    A bit that holds its value can still glitch through half supply, and then its access is its last
    crossing as well. Call it only once wrong_words has found nothing."""
    half = vdd / 2
    access = []
    for index, cycle, previous in timed_reads(cycles):
        edge = clock_edge(table, sequence.edge_ns(index), half)
        deadline = sequence.edge_ns(index + 1) * 1e-9
        for bit in range(sequence.BITS):
            crossing = last_crossing(table, f"q{bit}", edge, deadline, half)
            if crossing is not None:
                access.append(crossing - edge)
            elif (previous >> bit) & 1 != (cycle.expected >> bit) & 1:
                raise ReadError(f"Q{bit} never crosses half supply in the read at {sequence.edge_ns(index):.0f} ns")
    if not access:
        raise ReadError("no output crosses half supply in any timed read")
    return 1e9 * max(access)


def split_mv(table, cycles, vdd):
    """Split of each saved column at the sense enable's rise, toward the stored bit, the least of every timed read."""
    half = vdd / 2
    splits = []
    for index, cycle, _ in timed_reads(cycles):
        edge = clock_edge(table, sequence.edge_ns(index), half)
        deadline = sequence.edge_ns(index + 1) * 1e-9
        sense = first_rise(table, "xdut.sae", edge, deadline, half)
        if sense is None:
            raise ReadError(f"sense enable never rises in the read at {sequence.edge_ns(index):.0f} ns")
        for bit in SPLIT_BITS:
            difference = (waveform.value_at(table, f"xdut.xbit{bit}_bl_even", sense)
                          - waveform.value_at(table, f"xdut.xbit{bit}_blb_even", sense))
            splits.append(difference if (cycle.expected >> bit) & 1 else -difference)
    if not splits:
        raise ReadError("no read follows a known word, so no split was taken")
    return 1e3 * min(splits)


def judge(table, cycles, vdd):
    """Access and split of a read in which every word came out right, or ReadError."""
    problems = wrong_words(table, cycles, vdd)
    if problems:
        raise ReadError("; ".join(problems))
    return {"access_ns": access_ns(table, cycles, vdd), "split_mv": split_mv(table, cycles, vdd)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "read.txt")
    print(f"read: checking {path}", file=sys.stderr)
    table = waveform.read_table(path)
    cycles = sequence.SEQUENCES["read"]()
    vdd = waveform.supply()

    # split first, since it stands whatever the output did
    try:
        print(f"split_mv = {split_mv(table, cycles, vdd):.2f}")
    except ReadError as problem:
        print(f"read: {problem}", file=sys.stderr)
        failed = True
    else:
        failed = False

    # access only of reads that returned the right word
    problems = wrong_words(table, cycles, vdd)
    print(f"wrong_bits = {len(problems)}")
    for problem in problems:
        print(f"read: {problem}", file=sys.stderr)
    if problems:
        sys.exit("read: a read returned the wrong word, so no access time is printed")
    try:
        print(f"access_ns = {access_ns(table, cycles, vdd):.4f}")
    except ReadError as problem:
        sys.exit(f"read: {problem}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
