"""Macro bench sequence tests"""

import dataclasses

import pytest

from measure import pattern_check, sequence
from test_pattern_check import ideal, write_table

VDD = 1.8
NEAR_AND_FAR_ROWS = {0, 1, 14, 15}


def replay(cycles, contents):
    """Array contents before each cycle, and the memory after the last."""
    memory = sequence.Memory(contents)
    before = []
    for cycle in cycles:
        before.append([list(row) for row in memory.cells])
        memory.apply(cycle)
    return before, memory


def column_flips(cycles, contents):
    """Mode, column and new value of every cell that a write flips."""
    flips = set()
    before, _ = replay(cycles, contents)
    for cycle, cells in zip(cycles, before):
        if not (cycle.enable and cycle.write):
            continue
        _, _, column_in_bit = sequence.decode(cycle.address)
        for row in sequence.rows_raised(cycle):
            for bit in range(sequence.BITS):
                column = 2 * bit + column_in_bit
                value = (cycle.data >> bit) & 1
                if cells[row][column] != value:
                    flips.add((cycle.pair, column, value))
    return flips


def missing_writes(cycles, contents):
    """Mode, column and value of every write that the sequence never makes by flipping a cell."""
    flips = column_flips(cycles, contents)
    return [(mode, column, value) for mode in (False, True) for column in range(sequence.COLUMNS)
            for value in (0, 1) if (mode, column, value) not in flips]


def rows_reached(cycles):
    return set().union(*(sequence.rows_raised(cycle) for cycle in cycles))


def unequal_pairs_at_link(cycles, contents):
    """Pairs whose rows differ in a cycle in which LINK rises."""
    before, _ = replay(cycles, contents)
    unequal = []
    for index, cycle in enumerate(cycles):
        if cycle.link and not (index and cycles[index - 1].link):
            cells = before[index]
            unequal += [pair for pair in range(sequence.PAIRS) if cells[2 * pair] != cells[2 * pair + 1]]
    return unequal


def unread_row_b_words(cycles):
    """Pair and column of every dependable write whose row B word no normal read takes alone before it is written again."""
    unread = []
    for index, cycle in enumerate(cycles):
        if not (cycle.enable and cycle.write and cycle.pair):
            continue
        pair, _, column = sequence.decode(cycle.address)
        row_b = 2 * pair + 1
        for later in cycles[index + 1:]:
            if later.enable and sequence.decode(later.address)[2] == column and row_b in sequence.rows_raised(later):
                if later.read and not later.pair:
                    break
                if later.write:
                    unread.append((pair, column))
                    break
        else:
            unread.append((pair, column))
    return unread


def test_every_column_flips_both_ways_in_each_mode():
    print("checking writes of 0 and 1 into all 16 columns in both modes")
    assert missing_writes(sequence.macro_sequence(), sequence.macro_contents()) == []


def test_missing_odd_column_writes_are_found():
    cycles = [cycle for cycle in sequence.macro_sequence()
              if not (cycle.write and cycle.pair and sequence.decode(cycle.address)[2] == 1)]
    missing = missing_writes(cycles, sequence.macro_contents())
    assert len(missing) == 16
    assert all(mode and column % 2 for mode, column, _ in missing)


def test_a_write_of_the_held_word_is_no_write():
    cells = [[0] * sequence.COLUMNS for _ in range(sequence.ROWS)]
    cycles = [sequence.Cycle(True, True, 0, 0x00), sequence.Cycle(True, True, 1, 0xFF)]
    assert len(missing_writes(cycles, cells)) == 64 - 8


def test_near_and_far_rows_are_reached():
    print("checking that rows 0, 1, 14 and 15 rise")
    reached = rows_reached(sequence.macro_sequence())
    assert NEAR_AND_FAR_ROWS <= reached
    assert reached == set(range(sequence.ROWS))


def test_unreached_far_row_is_found():
    cycles = [cycle for cycle in sequence.macro_sequence() if 15 not in sequence.rows_raised(cycle)]
    assert NEAR_AND_FAR_ROWS - rows_reached(cycles) == {15}


def test_pairs_are_equal_when_link_rises():
    print("checking rows A and B of every pair as LINK rises")
    cycles = sequence.macro_sequence()
    assert unequal_pairs_at_link(cycles, sequence.macro_contents()) == []
    rises = [cycle for index, cycle in enumerate(cycles) if cycle.link and not cycles[index - 1].link]
    assert len(rises) == 1
    assert not rises[0].enable and rises[0].pair


def test_link_over_unequal_pair_is_found():
    cycles = sequence.macro_sequence()
    flip_back = next(index for index, cycle in enumerate(cycles) if cycle.write and cycle.address == 0 and index > 1)
    cycles = cycles[:flip_back] + cycles[flip_back + 2:]
    assert unequal_pairs_at_link(cycles, sequence.macro_contents()) == [0]


def test_row_b_is_read_alone_after_every_dependable_write():
    print("checking row B reads after dependable writes")
    cycles = sequence.macro_sequence()
    assert sum(cycle.write and cycle.pair for cycle in cycles) == 4
    assert unread_row_b_words(cycles) == []


def test_dependable_write_without_row_b_read_is_found():
    cycles = sequence.macro_sequence()
    leave = next(index for index, cycle in enumerate(cycles) if index and cycles[index - 1].link and not cycle.link)
    assert len(unread_row_b_words(cycles[:leave])) == 4
    assert len(unread_row_b_words(cycles[:leave + 2])) == 3

    # a dependable read goes through row A only, so it does not count
    linked = [dataclasses.replace(cycle, pair=True, link=True) for cycle in cycles[leave + 1:]]
    assert len(unread_row_b_words(cycles[:leave] + linked)) == 4


def test_every_read_moves_every_output():
    reads = [cycle.expected for cycle in sequence.macro_sequence() if cycle.read]
    assert len(reads) == 18
    assert all(later == previous ^ sequence.WORD_MASK for previous, later in zip(reads, reads[1:]))


def test_mode_pins_change_only_with_en_low():
    cycles = sequence.macro_sequence()
    for previous, cycle in zip(cycles, cycles[1:]):
        if (cycle.pair, cycle.link) != (previous.pair, previous.link):
            assert not cycle.enable and cycle.pair == cycle.link


def test_sequence_stays_short():
    assert len(sequence.macro_sequence()) <= 30


def late_bits(cycles):
    """Bits that a read moves from the word before it, every one of which is wrong when the sample comes early."""
    late, held = 0, 0
    for cycle in cycles:
        if cycle.read:
            late += bin(held ^ cycle.expected).count("1")
            held = cycle.expected
    return late


@pytest.mark.parametrize("q_delay_ns, passes", [(4.0, True), (6.0, False)])
def test_macro_bench_is_judged_at_five_ns(tmp_path, monkeypatch, capsys, q_delay_ns, passes):
    print(f"outputs settling {q_delay_ns} ns after the edge")
    cycles = sequence.macro_sequence()
    write_table(tmp_path / "macro.txt", ideal(cycles, q_delay_ns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pattern_check.main(["macro"])
    lines = capsys.readouterr().out.split("\n")
    assert "reads = 18" in lines
    assert f"data_errors = {0 if passes else late_bits(cycles)}" in lines


def test_macro_delay_is_its_own():
    cycles = sequence.macro_sequence()
    table = ideal(cycles, 6.0)
    assert sequence.sample_delay_ns("macro") == 5.0
    assert sequence.sample_delay_ns("pattern") == sequence.SAMPLE_DELAY_NS == 15.0
    assert pattern_check.check(table, cycles, VDD).data == 0
    assert pattern_check.check(table, cycles, VDD, sequence.sample_delay_ns("macro")).data == late_bits(cycles) == 4 + 17 * 8
