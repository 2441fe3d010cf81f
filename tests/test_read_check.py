"""Read check tests"""

from pathlib import Path

import numpy
import pytest

from measure import read_check, sequence, waveform

VDD = 1.8
STEP_NS = 0.01
ACCESS_NS = 1.3
SENSE_NS = 0.9
SPLIT_V = 0.4
CASES = Path(__file__).parent / "cases"


def cycles():
    return sequence.SEQUENCES["read"]()


def ideal(access_ns=ACCESS_NS, late=None):
    """A macro that reads every word right: Q steps ACCESS_NS after each read's edge.

    late maps (cycle index, bit) to an access of its own."""
    late = late or {}
    reads = cycles()
    time = numpy.arange(0, sequence.edge_ns(len(reads)) + 0.005, STEP_NS)
    table = {"time": time * 1e-9, "clk_pin": numpy.zeros_like(time), "xdut.sae": numpy.zeros_like(time),
             "xdut.wl0": numpy.zeros_like(time)}
    for bit in range(sequence.BITS):
        table[f"q{bit}"] = numpy.zeros_like(time)
    for bit in read_check.SPLIT_BITS:
        table[f"xdut.xbit{bit}_bl_even"] = numpy.full_like(time, VDD)
        table[f"xdut.xbit{bit}_blb_even"] = numpy.full_like(time, VDD)
    for index, cycle in enumerate(reads):
        edge = sequence.edge_ns(index)
        table["clk_pin"] += VDD * ((time >= edge) & (time < edge + sequence.PERIOD_NS / 2))
        if not cycle.read:
            continue
        table["xdut.sae"][(time >= edge + SENSE_NS) & (time < edge + 2 * SENSE_NS)] = VDD
        for bit in read_check.SPLIT_BITS:
            side = "blb_even" if (cycle.expected >> bit) & 1 else "bl_even"
            table[f"xdut.xbit{bit}_{side}"][(time >= edge + SENSE_NS / 2) & (time < edge + 2 * SENSE_NS)] = VDD - SPLIT_V
        for bit in range(sequence.BITS):
            delay = late.get((index, bit), access_ns)
            table[f"q{bit}"][time >= edge + delay] = VDD * ((cycle.expected >> bit) & 1)
    return table


def test_right_reads_give_their_access_and_split():
    table = ideal()
    assert read_check.wrong_words(table, cycles(), VDD) == []
    assert read_check.access_ns(table, cycles(), VDD) == pytest.approx(ACCESS_NS, abs=2 * STEP_NS)
    assert read_check.split_mv(table, cycles(), VDD) == pytest.approx(1000 * SPLIT_V, abs=1)


def test_worst_access_is_taken_in_either_order():
    slow_first = ideal(late={(2, 3): 2.1, (4, 5): 1.7})
    slow_last = ideal(late={(2, 3): 1.7, (4, 5): 2.1})
    for table in (slow_first, slow_last):
        assert read_check.access_ns(table, cycles(), VDD) == pytest.approx(2.1, abs=2 * STEP_NS)


def test_first_read_is_judged_but_not_timed():
    table = ideal(late={(1, 0): 4.0})
    assert read_check.access_ns(table, cycles(), VDD) == pytest.approx(ACCESS_NS, abs=2 * STEP_NS)


def test_glitch_that_ends_right_is_timed_to_its_last_crossing():
    table = ideal()
    time = table["time"] * 1e9
    edge = sequence.edge_ns(3)
    assert cycles()[3].expected == 0xff
    # Q0 rises early, falls back and rises for good at 2.5 ns
    q = table["q0"]
    q[(time >= edge + 0.9) & (time < edge + 1.2)] = VDD
    q[(time >= edge + 1.2) & (time < edge + 2.5)] = 0
    assert read_check.wrong_words(table, cycles(), VDD) == []
    assert read_check.access_ns(table, cycles(), VDD) == pytest.approx(2.5, abs=2 * STEP_NS)


def test_glitch_that_ends_wrong_fails_the_read():
    table = ideal()
    time = table["time"] * 1e9
    edge = sequence.edge_ns(3)
    table["q0"][time >= edge + 1.2] = 0
    table["q0"][(time >= edge + 1.2) & (time < edge + 1.6)] = 0.97 * VDD
    problems = read_check.wrong_words(table, cycles(), VDD)
    assert len(problems) == 1 and "Q0" in problems[0] and "90 ns" in problems[0]


def test_output_that_never_moves_has_no_access():
    table = ideal()
    time = table["time"] * 1e9
    edge = sequence.edge_ns(4)
    # Q6 keeps the previous read's 1 through the read of a 0; judged alone, no crossing
    table["q6"][time >= edge] = VDD
    assert read_check.wrong_words(table, cycles(), VDD)
    with pytest.raises(read_check.ReadError, match="Q6 never crosses"):
        read_check.access_ns(table, cycles(), VDD)


def test_swapped_bitlines_give_a_negative_split():
    table = ideal()
    for bit in read_check.SPLIT_BITS:
        table[f"xdut.xbit{bit}_bl_even"], table[f"xdut.xbit{bit}_blb_even"] = (
            table[f"xdut.xbit{bit}_blb_even"], table[f"xdut.xbit{bit}_bl_even"])
    assert read_check.split_mv(table, cycles(), VDD) == pytest.approx(-1000 * SPLIT_V, abs=1)


def test_no_sense_enable_fails_the_split():
    table = ideal()
    table["xdut.sae"][:] = 0
    with pytest.raises(read_check.ReadError, match="sense enable never rises"):
        read_check.split_mv(table, cycles(), VDD)


def test_missing_column_fails():
    table = ideal()
    del table["q4"]
    with pytest.raises(KeyError, match="q4"):
        read_check.wrong_words(table, cycles(), VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text("time v(q0)\n0 0.0\n1e-9 nan-ish\n")
    with pytest.raises(ValueError):
        waveform.read_table(path)


def test_recorded_sense_enable_slip_fails_every_bit_of_the_ones_read():
    # read bench at tt with the sense enable slipped ahead of the wordline enable: each output
    # glitches through half supply and settles on 0 in the read of the all-ones word at 90 ns
    table = waveform.read_table(CASES / "read_sae_slip.txt")
    problems = read_check.wrong_words(table, cycles(), VDD)
    assert len(problems) == sequence.BITS
    assert all("read at 90 ns" in problem and "1 is expected" in problem for problem in problems)
    assert abs(read_check.split_mv(table, cycles(), VDD)) < 10


def test_recorded_glitch_is_timed_to_its_last_crossing():
    # the read of zeros at 110 ns in the same run ends right after a glitch to near the rail
    table = waveform.read_table(CASES / "read_sae_slip.txt")
    edge = read_check.clock_edge(table, 110.0, VDD / 2)
    first = read_check.crossings(table["time"], table["q0"], VDD / 2)
    first = first[(first > edge) & (first < 130e-9)]
    last = read_check.last_crossing(table, "q0", edge, 130e-9, VDD / 2)
    assert len(first) >= 2 and last > first[0] + 0.1e-9
    assert waveform.value_at(table, "q0", 130e-9) < 0.2 * VDD
