"""Quiet-cell check tests"""

import io

import numpy
import pytest

from measure import pattern_check, quiet_cells, sequence

VDD = 1.8
STEP_NS = 0.5
WRITE_NS = 2.0


def cell_levels(times, cycles, vdd=VDD, contents=None):
    """Storage nodes of an array that does exactly what the sequence says, each cell flipping
    2 ns after the edge of the cycle that writes it; cells never written sit at ground."""
    memory = sequence.Memory(contents)
    columns = {}
    for row in range(sequence.ROWS):
        for column in range(sequence.COLUMNS):
            columns[quiet_cells.node(row, column)] = numpy.zeros_like(times)
    for index, cycle in enumerate(cycles):
        memory.apply(cycle)
        after = times >= (sequence.edge_ns(index) + WRITE_NS) * 1e-9
        for row in range(sequence.ROWS):
            for column in range(sequence.COLUMNS):
                bit = memory.cells[row][column]
                if bit is not None:
                    columns[quiet_cells.node(row, column)][after] = vdd * bit
    return columns


def ideal(cycles, contents=None):
    stop = sequence.edge_ns(len(cycles)) + sequence.PERIOD_NS / 2
    table = {"time": numpy.arange(0, stop + STEP_NS / 2, STEP_NS) * 1e-9}
    return table | cell_levels(table["time"], cycles, contents=contents)


def flip(table, row, column, start_ns, stop_ns):
    """Invert one cell's node over a window, on a copy of its column."""
    name = quiet_cells.node(row, column)
    times = table["time"] * 1e9
    window = (times >= start_ns) & (times <= stop_ns)
    table[name] = table[name].copy()
    table[name][window] = VDD - table[name][window]


def flip_until_written(table, cycles, row, column, start_ns):
    """Invert one cell's node from a time until the next cycle that writes it."""
    held = quiet_cells.held_bits(cycles)
    within = int((start_ns - sequence.FIRST_EDGE_NS) // sequence.PERIOD_NS)
    free = [index for index in range(within + 1, len(cycles)) if held[index, row, column] < 0]
    stop_ns = sequence.edge_ns(free[0]) + 1 if free else table["time"][-1] * 1e9
    flip(table, row, column, start_ns, stop_ns)


def quiet_cycle(cycles, row, column, after=0):
    """A cycle from a given one on in which the cell must hold its bit."""
    held = quiet_cells.held_bits(cycles)
    return next(index for index in range(after, len(cycles)) if held[index, row, column] >= 0)


def changes(table, cycles, contents=None):
    return quiet_cells.changes(table, cycles, VDD, contents, report=io.StringIO())


@pytest.fixture(scope="module")
def pattern():
    print("building an ideal array for the pattern")
    cycles = sequence.pattern()
    return cycles, ideal(cycles)


def test_ideal_array_holds(pattern):
    cycles, table = pattern
    assert changes(table, cycles) == 0


def test_cell_flipping_in_a_quiet_cycle_fails(pattern):
    print("cell of row 9, column 14 falls in a quiet cycle and stays until written again")
    cycles, table = pattern
    table = dict(table)
    index = quiet_cycle(cycles, 9, 14, after=40)
    flip_until_written(table, cycles, 9, 14, sequence.edge_ns(index) + 7)
    report = io.StringIO()
    assert quiet_cells.changes(table, cycles, VDD, report=report) == 1
    assert "row 9, column 14" in report.getvalue() and f"cycle {index} " in report.getvalue()


def test_flip_of_one_step_and_back_fails(pattern):
    cycles, table = pattern
    table = dict(table)
    index = quiet_cycle(cycles, 0, 1, after=60)
    flip(table, 0, 1, sequence.edge_ns(index) + 11.9, sequence.edge_ns(index) + 12.1)
    assert changes(table, cycles) == 1


def test_both_directions_fail(pattern):
    print("a cell holding 1 falls and one holding 0 rises, in both orders of the columns")
    cycles, table = pattern
    held = quiet_cells.held_bits(cycles)
    index = 90
    ones = [tuple(cell) for cell in numpy.argwhere(held[index] == 1)]
    zeros = [tuple(cell) for cell in numpy.argwhere(held[index] == 0)]
    for chosen in ([ones[0], zeros[-1]], [zeros[0], ones[-1]]):
        flipped = dict(table)
        for row, column in chosen:
            flip_until_written(flipped, cycles, row, column, sequence.edge_ns(index) + 5)
        assert changes(flipped, cycles) == 2


def test_half_selected_cell_of_a_write_fails(pattern):
    print("a write to column 0 of a word disturbs column 1 of the same row")
    cycles, table = pattern
    held = quiet_cells.held_bits(cycles)
    index = next(i for i, cycle in enumerate(cycles)
                 if cycle.write and not cycle.pair and i > 70 and sequence.decode(cycle.address)[2] == 0)
    row = min(sequence.rows_raised(cycles[index]))
    assert held[index, row, 0] == -1 and held[index, row, 1] >= 0
    table = dict(table)
    flip_until_written(table, cycles, row, 1, sequence.edge_ns(index) + 3)
    assert changes(table, cycles) == 1


def test_cell_written_in_its_own_cycle_passes(pattern):
    print("a written cell flips late in its own cycle, 18 ns after the edge")
    cycles, table = pattern
    held = quiet_cells.held_bits(cycles)
    index = next(i for i, cycle in enumerate(cycles) if cycle.write and i > 100)
    _, _, column = sequence.decode(cycles[index].address)
    row = min(sequence.rows_raised(cycles[index]))
    before, after = held[index - 1, row, column], held[index + 1, row, column]
    assert {before, after} == {0, 1}
    table = dict(table)
    flip(table, row, column, sequence.edge_ns(index) + WRITE_NS, sequence.edge_ns(index) + 18)
    assert changes(table, cycles) == 0


def test_normal_write_frees_its_own_cells_alone():
    cycles = sequence.pattern()
    held = quiet_cells.held_bits(cycles)
    index = next(i for i, cycle in enumerate(cycles) if cycle.write and cycle.address == 0b10111 and i > 70)
    free = sorted(map(tuple, numpy.argwhere(held[index] < 0)))
    assert free == [(11, 2 * bit + 1) for bit in range(sequence.BITS)]


def test_dependable_write_frees_both_rows():
    cycles = sequence.pattern()
    held = quiet_cells.held_bits(cycles)
    index = next(i for i, cycle in enumerate(cycles) if cycle.enable and cycle.write and cycle.pair)
    pair, _, column = sequence.decode(cycles[index].address)
    free = sorted(map(tuple, numpy.argwhere(held[index] < 0)))
    assert free == sorted((row, 2 * bit + column) for row in (2 * pair, 2 * pair + 1) for bit in range(sequence.BITS))


def test_link_over_unequal_rows_frees_them():
    print("linking with rows A and B of pair 3 unequal in bits 4 and 5")
    def word(address):
        pair, row_in_pair, _ = sequence.decode(address)
        return (0x3F if row_in_pair else 0x0F) if pair == 3 else 0x3C
    cycles = [sequence.Cycle(False), *[sequence.Cycle(True, True, address, word(address)) for address in range(32)],
              sequence.Cycle(False), sequence.Cycle(False, pair=True, link=True), sequence.Cycle(False, pair=True, link=True)]
    held = quiet_cells.held_bits(cycles)
    rise = len(cycles) - 2
    unequal = numpy.zeros((sequence.ROWS, sequence.COLUMNS), dtype=bool)
    unequal[6:8, 8:12] = True
    for index in range(rise - 1, len(cycles)):
        assert (held[index][unequal] < 0).all() and (held[index][~unequal] >= 0).all()
    assert (held[rise - 2] >= 0).sum() == sequence.ROWS * sequence.COLUMNS - 8


def test_table_short_of_the_last_cycle_fails(pattern):
    cycles, table = pattern
    keep = table["time"] < sequence.edge_ns(len(cycles) - 1) * 1e-9
    with pytest.raises(ValueError, match="before the last cycle ends"):
        changes({name: values[keep] for name, values in table.items()}, cycles)


def test_missing_cell_column_fails(pattern):
    cycles, table = pattern
    table = dict(table)
    del table[quiet_cells.node(12, 5)]
    with pytest.raises(KeyError):
        changes(table, cycles)


def test_garbled_cell_column_fails(pattern):
    print("a storage node in millivolts, then one just above half the supply")
    cycles, table = pattern
    garbled = dict(table)
    garbled[quiet_cells.node(4, 4)] = table[quiet_cells.node(4, 4)] * 1000
    with pytest.raises(ValueError, match="not a storage node"):
        changes(garbled, cycles)
    garbled[quiet_cells.node(4, 4)] = numpy.full_like(table["time"], VDD / 2 + 0.01)
    assert changes(garbled, cycles) >= 1


def test_sequence_that_writes_nothing_fails():
    cycles = [sequence.Cycle(False)] * 4
    with pytest.raises(ValueError, match="nothing to check"):
        changes(ideal(cycles), cycles)


def test_main_counts_quiet_changes_in_errors(tmp_path, monkeypatch, capsys):
    print("checking the workload's run folder with the outputs ideal and one cell flipped")
    from test_pattern_check import ideal as ideal_outputs, write_table
    cycles = sequence.SEQUENCES["workload"]()
    table = {name: values[::5] for name, values in ideal_outputs(cycles).items()}
    table |= cell_levels(table["time"], cycles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "workload.txt", table)
    pattern_check.main(["workload"])
    lines = capsys.readouterr().out.split("\n")
    assert "cell_errors = 0" in lines and "errors = 0" in lines

    index = quiet_cycle(cycles, 15, 15, after=200)
    flip_until_written(table, cycles, 15, 15, sequence.edge_ns(index) + 9)
    write_table(tmp_path / "workload.txt", table)
    pattern_check.main(["workload"])
    lines = capsys.readouterr().out.split("\n")
    assert "cell_errors = 1" in lines and "errors = 1" in lines

