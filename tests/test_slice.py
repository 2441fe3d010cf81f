"""Column slice bench tests"""

import numpy
import pytest

from measure import slice_check, slice_sequence
from post_runner import figures, run_post

VDD = 1.8
STEP_NS = 0.1
Q_DELAY_NS = 3.0


def ideal(cycles, q_delay_ns=Q_DELAY_NS, inverted=False):
    """Latched output of a slice that reads back exactly what was written."""
    time = numpy.arange(0, slice_sequence.edge_ns(len(cycles)) + 1, STEP_NS)
    q = numpy.zeros_like(time)
    for index, cycle in enumerate(cycles):
        if cycle.read:
            q[time >= slice_sequence.edge_ns(index) + q_delay_ns] = VDD * (cycle.expected ^ inverted)
    return {"time": time * 1e-9, "q": q}


def write_table(path, table):
    with open(path, "w") as stream:
        stream.write("time v(q)\n")
        for time, level in zip(table["time"], table["q"]):
            stream.write(f"{time:.6e} {level:.6e}\n")


def test_ideal_slice_has_no_errors():
    print("checking an ideal slice")
    cycles = slice_sequence.cycles()
    assert slice_check.errors(ideal(cycles), cycles, VDD) == (0, 56)


def test_flipped_read_counts_once():
    cycles = slice_sequence.cycles()
    table = ideal(cycles)
    index = next(i for i, cycle in enumerate(cycles) if cycle.read and cycle.expected == 1)
    when = numpy.abs(table["time"] - slice_sequence.sample_ns(index) * 1e-9) < 2e-9
    table["q"][when] = 0
    assert slice_check.errors(table, cycles, VDD)[0] == 1


def test_inverted_and_late_outputs_are_errors():
    cycles = slice_sequence.cycles()
    assert slice_check.errors(ideal(cycles, inverted=True), cycles, VDD)[0] == 56
    late = ideal(cycles, q_delay_ns=slice_sequence.SAMPLE_DELAY_NS + 1)
    assert slice_check.errors(late, cycles, VDD)[0] > 20


def test_half_level_is_an_error():
    cycles = slice_sequence.cycles()
    table = ideal(cycles)
    table["q"] = numpy.full_like(table["q"], VDD / 2)
    assert slice_check.errors(table, cycles, VDD)[0] == 56


def test_both_modes_and_every_row_are_read():
    cycles = slice_sequence.cycles()
    reads = [cycle for cycle in cycles if cycle.read]
    assert {cycle.rows[0] for cycle in reads if not cycle.link} == set(range(slice_sequence.ROWS))
    assert {cycle.rows[0] for cycle in reads if cycle.link} == set(range(0, slice_sequence.ROWS, 2))
    assert {cycle.expected for cycle in reads if cycle.link} == {0, 1}


def test_dependable_write_lags_row_b():
    cycles = slice_sequence.cycles()
    write = next(cycle for cycle in cycles if cycle.kind == "write" and cycle.link)
    assert len(write.rows) == 2
    windows = slice_sequence.pulses(write)
    row_a, row_b = (windows[f"wl{row}"][0] for row in sorted(write.rows))
    assert row_b[0] - row_a[0] == pytest.approx(slice_sequence.ROW_B_LAG_NS)
    assert windows["wen"][0][0] < row_a[0] and windows["wen"][0][1] > row_b[1]


def test_read_senses_as_its_wordline_falls():
    cycles = slice_sequence.cycles()
    read = next(cycle for cycle in cycles if cycle.read)
    windows = slice_sequence.pulses(read)
    rise, fall = windows[f"wl{read.rows[0]}"][0]
    assert rise < fall == windows["sae"][0][0]
    assert windows["pre_n"][0][0] < rise and windows["wen"] == []


def test_link_changes_only_in_idle_cycles():
    cycles = slice_sequence.cycles()
    for before, after in zip(cycles, cycles[1:]):
        if before.link != after.link:
            assert after.kind == "idle"


def test_stimulus_times_rise_strictly():
    points = slice_sequence.waveforms(slice_sequence.cycles())
    for line, corners in points.items():
        times = [time for time, _ in corners]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line
    assert len(points["wl0"]) > 4


def test_read_of_unwritten_row_fails(monkeypatch):
    monkeypatch.setattr(slice_sequence, "first_data", lambda row: None)
    with pytest.raises(ValueError):
        slice_sequence.cycles()


def test_post_script_reads_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_table(tmp_path / "slice.txt", ideal(slice_sequence.cycles()))
    result = run_post("measure.slice_check", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"reads": 56, "errors": 0}


def test_post_script_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    result = run_post("measure.slice_check", tmp_path)
    assert result.returncode != 0
    assert "errors" not in figures(result.stdout)


def test_post_script_fails_on_a_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "slice.txt").write_text("time v(q)\n0 0\n1e-9 nonsense\n")
    result = run_post("measure.slice_check", tmp_path)
    assert result.returncode != 0
