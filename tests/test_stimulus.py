"""Stimulus writer tests"""

import re

import pytest

from measure import pattern_check, sequence, stimulus


def pwl_points(text, pin):
    """Time (ns) and value text of one pin's PWL source in a written stimulus."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{pin}_source "))
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("n")), value) for time, value in zip(body[::2], body[1::2])]


@pytest.mark.parametrize("name", sorted(sequence.SEQUENCES))
def test_every_pin_has_strictly_rising_times(name):
    text = stimulus.spice(stimulus.waveforms(sequence.SEQUENCES[name]()), name)
    for pin in stimulus.PINS:
        times = [time for time, _ in pwl_points(text, pin.lower())]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


def test_late_clock_edge_keeps_its_rise_time():
    # the pattern runs past 1 us, where a 0.1 ns edge once rounded onto its start
    cycles = sequence.pattern()
    text = stimulus.spice(stimulus.waveforms(cycles), "pattern")
    edge = sequence.edge_ns(len(cycles) - 1)
    assert edge > 1000
    points = pwl_points(text, "clk")
    assert (edge, "0") in points
    assert (edge + stimulus.EDGE_NS, "{vdd}") in points
    assert (edge + sequence.PERIOD_NS / 2 + stimulus.EDGE_NS, "0") in points


def test_inputs_lead_the_clock_edge():
    cycles = [sequence.Cycle(enable=True, write=True, address=5, data=0x81)]
    points = stimulus.waveforms(cycles)
    edge = sequence.edge_ns(0)
    change = edge - sequence.INPUT_LEAD_NS
    for pin in ("EN", "WE", "A0", "A2", "D0", "D7"):
        assert points[pin] == [(0.0, 0), (change, 0), (change + stimulus.EDGE_NS, 1)], pin
    for pin in ("A1", "A3", "D1", "PAIR", "LINK"):
        assert points[pin] == [(0.0, 0)], pin
    assert points["CLK"][1:3] == [(edge, 0), (edge + stimulus.EDGE_NS, 1)]


def ic_levels(text):
    """Level text of every node that a written stimulus sets by .ic."""
    levels = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                assert node not in levels, node
                levels[node] = value
    return levels


def test_read_sets_every_cell_once():
    print("initial conditions of the read bench")
    cells = sequence.read_contents()
    text = stimulus.spice(stimulus.waveforms(sequence.read_sequence()), "read", cells)
    levels = ic_levels(text)
    assert len(levels) == sequence.ROWS * sequence.COLUMNS
    for row in range(sequence.ROWS):
        for column in range(sequence.COLUMNS):
            wanted = "{vdd}" if cells[row][column] else "0"
            assert levels[stimulus.storage_node(row, column)] == wanted, (row, column)


def test_benches_that_write_their_cells_set_none():
    for name in ("pattern", "power"):
        assert name not in sequence.CONTENTS
        assert ".ic" not in stimulus.spice(stimulus.waveforms(sequence.SEQUENCES[name]()), name)


def test_cell_b_holds_its_bit_on_the_swapped_node():
    cells = [[0] * sequence.COLUMNS for _ in range(sequence.ROWS)]
    cells[0][0] = cells[15][3] = 1
    levels = ic_levels("\n".join(stimulus.initial_conditions(cells, naming="schematic")))
    assert levels["xdut.xbit0.xeven.xcolumn.xpair0.qa"] == "{vdd}"
    assert levels["xdut.xbit1.xodd.xpair7.qbb"] == "{vdd}"
    assert levels["xdut.xbit0.xeven.xcolumn.xpair0.qbb"] == "0"
    assert levels["xdut.xbit1.xodd.xpair7.qa"] == "0"
    assert "xdut.xbit0.xeven.xcolumn.xpair0.qba" not in levels


def test_drawn_slice_nodes_use_flattened_names():
    assert stimulus.storage_node(0, 0) == "xdut.xbit0.xeven.xcolumn_xpair0_qa"
    assert stimulus.storage_node(13, 14) == "xdut.xbit7.xeven.xcolumn_xpair6_qbb"
    assert stimulus.storage_node(13, 15) == "xdut.xbit7.xodd.xpair6.qbb"
    assert stimulus.storage_node(13, 14, "schematic") == "xdut.xbit7.xeven.xcolumn.xpair6.qbb"


def test_drawn_macro_nodes_are_flat():
    assert stimulus.storage_node(0, 0, "macro") == "xdut.xbit0_xeven_xcolumn_xpair0_qa"
    assert stimulus.storage_node(13, 15, "macro") == "xdut.xbit7_xodd_xpair6_qbb"
    with pytest.raises(ValueError):
        stimulus.storage_node(0, 0, "flat")


def test_contents_that_are_not_bits_fail():
    cells = [[0] * sequence.COLUMNS for _ in range(sequence.ROWS)]
    cells[4][7] = None
    with pytest.raises(ValueError, match="row 4, column 7"):
        stimulus.initial_conditions(cells)


def test_read_target_sits_in_a_column_of_opposite_data():
    cells = sequence.read_contents()
    for bit in range(sequence.BITS):
        column = 2 * bit
        assert cells[0][column] == 1
        assert all(cells[row][column] == 0 for row in range(1, sequence.ROWS)), bit
        assert cells[0][column + 1] == 0


def test_reads_toggle_q():
    cycles = sequence.read_sequence()
    assert [cycle.expected for cycle in cycles if cycle.read] == [0xFF, 0x00, 0xFF, 0x00]
    assert not any(cycle.write for cycle in cycles)


def test_cells_map_to_their_words():
    assert sequence.cell_of(0, 0) == (0, 0)
    assert sequence.cell_of(15, 3) == (0b11111, 1)
    assert sequence.cell_of(6, 8) == (0b01100, 4)


def test_request_words_pack_mode_write_address_and_data():
    assert stimulus.request_word(sequence.Request(True, 0b10110, 0x81)) == "5681"
    assert stimulus.request_word(sequence.Request(False, 0b00011, 0x00)) == "0300"
    assert stimulus.request_word(sequence.Request(mode=True)) == "8001"
    assert stimulus.request_word(sequence.Request(mode=False)) == "8000"


def test_requests_out_of_range_fail():
    with pytest.raises(ValueError):
        stimulus.request_word(sequence.Request(True, 32, 0))
    with pytest.raises(ValueError):
        stimulus.request_word(sequence.Request(True, 3, 0x100))


def test_pattern_writes_the_clock_and_the_request_list(tmp_path, capsys):
    output = tmp_path / "pattern_stim.spice"
    stimulus.main(["pattern", str(output)])
    print(capsys.readouterr().out)
    text = output.read_text()
    assert [line.split()[0] for line in text.splitlines() if line.startswith("v")] == ["vclk_source"]
    cycles = sequence.pattern()
    assert pwl_points(text, "clk")[-1] == (sequence.edge_ns(len(cycles) - 1) + sequence.PERIOD_NS / 2 + stimulus.EDGE_NS, "0")
    stop = re.search(r"(?m)^\.csparam stop_time=(\S+)n$", text)
    assert float(stop[1]) == sequence.edge_ns(len(cycles)) + sequence.PERIOD_NS / 2
    lines = (tmp_path / "pattern_requests.memh").read_text().split()
    requests = sequence.pattern_requests()
    assert len(lines) == len(requests) == 113
    assert lines[0] == "4000" and lines[1] == "41ff" and lines[64] == "8001" and lines[65] == "0000"


def test_read_and_power_keep_every_pin(tmp_path):
    for name in ("read", "power"):
        output = tmp_path / f"{name}_stim.spice"
        stimulus.main([name, str(output)])
        sources = [line.split()[0] for line in output.read_text().splitlines() if line.startswith("v")]
        assert sources == [f"v{pin.lower()}_source" for pin in stimulus.PINS]
        assert not (tmp_path / f"{name}_requests.memh").exists()


def test_checker_and_stimulus_follow_one_request_entry(tmp_path, monkeypatch):
    short = [sequence.Request(True, 5, 0x3c), sequence.Request(False, 5)]
    monkeypatch.setitem(sequence.REQUESTS, "pattern", lambda: short)
    output = tmp_path / "pattern_stim.spice"
    stimulus.main(["pattern", str(output)])
    assert (tmp_path / "pattern_requests.memh").read_text().split() == ["453c", "0500"]
    cycles = pattern_check.expected_cycles()
    assert cycles == sequence.schedule(short)
    assert cycles[-1].read and cycles[-1].expected == 0x3c
    stop = re.search(r"(?m)^\.csparam stop_time=(\S+)n$", output.read_text())
    assert float(stop[1]) == sequence.edge_ns(len(cycles)) + sequence.PERIOD_NS / 2
