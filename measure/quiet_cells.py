"""Quiet-cell check of the macro's array"""

import sys

import numpy

from . import sequence, stimulus, waveform

# a cell's storage node must stay on its own side of this share of the supply
TRIP_SHARE = 0.5

# a storage node outside these shares of the supply is not a level that the cell can hold
LEVEL_SHARES = (-0.2, 1.2)


def node(row, column):
    return stimulus.storage_node(row, column, "macro")


def link_rises(cycles, index):
    return cycles[index].link and (index == 0 or not cycles[index - 1].link)


def held_bits(cycles, contents=None):
    """Bit that each cell must hold over each cycle, from its rising edge to the next, as an array
    of cycles by rows by columns with -1 where the cell is free.

    A cell is free before its first write, in a cycle whose write addresses it, and, where rows A
    and B of its pair differ, in the cycle before LINK rises and the cycle in which it rises: the
    sequencer sets LINK at the falling edge before, while the input latches are open. A linked pair
    whose rows differ stays free until it is written again."""
    cells = numpy.full((sequence.ROWS, sequence.COLUMNS), -1)
    if contents is not None:
        for row, values in enumerate(contents):
            cells[row] = [-1 if value is None else value for value in values]
    held = numpy.empty((len(cycles), sequence.ROWS, sequence.COLUMNS), dtype=int)

    for index, cycle in enumerate(cycles):
        held[index] = cells

        # written cells
        if cycle.enable and cycle.write:
            _, _, column = sequence.decode(cycle.address)
            for row in sequence.rows_raised(cycle):
                for bit in range(sequence.BITS):
                    held[index, row, 2 * bit + column] = -1
                    cells[row, 2 * bit + column] = (cycle.data >> bit) & 1

        # pairs whose rows differ as LINK rises
        if link_rises(cycles, index):
            for pair in range(sequence.PAIRS):
                differ = cells[2 * pair] != cells[2 * pair + 1]
                for row in (2 * pair, 2 * pair + 1):
                    cells[row, differ] = -1
                    held[index, row, differ] = -1
                    if index:
                        held[index - 1, row, differ] = -1
    return held


def windows(times, cycles):
    """First and last table index of each cycle, from its rising edge to the next."""
    edges = numpy.array([sequence.edge_ns(index) for index in range(len(cycles) + 1)]) * 1e-9
    if times[-1] < edges[-1]:
        raise ValueError(f"the table ends at {times[-1] * 1e9:.1f} ns, before the last cycle ends at {edges[-1] * 1e9:.1f} ns")
    starts = numpy.searchsorted(times, edges[:-1], side="left")
    stops = numpy.searchsorted(times, edges[1:], side="right")
    return starts, stops


def levels(table, vdd):
    """Storage node of every cell, rows by columns by time points."""
    low, high = (share * vdd for share in LEVEL_SHARES)
    stack = numpy.empty((sequence.ROWS, sequence.COLUMNS, len(table["time"])))
    for row in range(sequence.ROWS):
        for column in range(sequence.COLUMNS):
            values = waveform.column(table, node(row, column))
            if values.min() < low or values.max() > high:
                raise ValueError(f"{node(row, column)} runs from {values.min():.3g} to {values.max():.3g} V, "
                                 f"not a storage node on a {vdd} V supply")
            stack[row, column] = values
    return stack


def changes(table, cycles, vdd, contents=None, report=sys.stderr):
    """Cells that leave the bit that they must hold, each counted once until it is free again."""
    held = held_bits(cycles, contents)
    if not (held >= 0).any():
        raise ValueError("no cell is ever written, so there is nothing to check")
    times = table["time"]
    stack = levels(table, vdd)
    starts, stops = windows(times, cycles)
    trip = TRIP_SHARE * vdd

    count = 0
    for row in range(sequence.ROWS):
        for column in range(sequence.COLUMNS):
            values = stack[row, column]
            wrong_before = False
            for index in range(len(cycles)):
                bit = held[index, row, column]
                if bit < 0:
                    wrong_before = False
                    continue
                inside = values[starts[index]:stops[index]]
                wrong = bool((inside < trip).any() if bit else (inside > trip).any())
                if wrong and not wrong_before:
                    count += 1
                    crossing = starts[index] + int(numpy.argmax(inside < trip if bit else inside > trip))
                    print(f"quiet cell: row {row}, column {column} ({node(row, column)}) left {bit} "
                          f"in cycle {index} at {times[crossing] * 1e9:.2f} ns", file=report)
                wrong_before = wrong
    return count
