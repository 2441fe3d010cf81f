"""Sequencer runner tests"""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sequencer.py"
SPEC = importlib.util.spec_from_file_location("sequencer_runner", SCRIPT)
runner = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(runner)

BENCH_OUTPUT = """sequencer bench, seed 1
FAIL at 1410.0 ns: LINK rose after 15 copy writes
FAIL at 1410.0 ns: PAIR or LINK changed in a cycle with EN high
latch-window violations counted by the model: 0
75 entries, 75 exits, 1610 copy writes, 37 accesses completed under reset
143804 checks in 13372 cycles
sequencer.failures = 469
benches/sequencer_tb.sv:477: $finish called at 267431000 (1ps)
"""

RESET_OUTPUT = """sequencer reset test: rst_n low from time 0, 3 cycles to settle
case: normal mode, rst_n falling -0.20 ns from a falling edge that launches a write
FAIL at 241.00 ns: pins 0da94 are neither the held write 1da94 nor reset
FAIL: D unknown
FAIL: read_data unknown
8 falling edges with mixed pins, 8 that kept the pins after rst_n fell, 0 that dropped them before
sequencer.unknown_outputs = 2
sequencer.failures = 22
"""

RESET_SOURCES = ["rtl/sequencer.sv", "benches/sequencer_reset_tb.sv"]
RESET_FIGURES = ["sequencer.unknown_outputs", "sequencer.failures"]


def test_known_outputs_give_their_counts():
    print("reading a bench and a reset test output")
    assert runner.figure(BENCH_OUTPUT, "sequencer.failures") == 469
    assert runner.figure(RESET_OUTPUT, "sequencer.unknown_outputs") == 2
    assert runner.figure(RESET_OUTPUT, "sequencer.failures") == 22
    assert runner.figure("sequencer.failures = 0\n", "sequencer.failures") == 0


def test_missing_figure_line_fails():
    print("dropping the figure line")
    cut = BENCH_OUTPUT.replace("sequencer.failures = 469\n", "")
    with pytest.raises(runner.BenchError):
        runner.figure(cut, "sequencer.failures")
    with pytest.raises(runner.BenchError):
        runner.figure(BENCH_OUTPUT, "sequencer.unknown_outputs")
    with pytest.raises(runner.BenchError):
        runner.figure("", "sequencer.failures")


@pytest.mark.parametrize("line", [
    "sequencer.failures =",
    "sequencer.failures = 4x",
    "sequencer.failures = -1",
    "sequencer.failures = 2.5",
    "sequencer.failures = nan",
    "sequencer.failures = 3 4",
])
def test_garbled_figure_fails(line):
    print(f"reading {line!r}")
    with pytest.raises(runner.BenchError):
        runner.figure(BENCH_OUTPUT.replace("sequencer.failures = 469", line), "sequencer.failures")


def test_repeated_figure_fails():
    print("printing the figure twice")
    with pytest.raises(runner.BenchError):
        runner.figure(RESET_OUTPUT + "sequencer.unknown_outputs = 0\n", "sequencer.unknown_outputs")


def test_failed_simulation_fails_with_its_figure():
    print("a simulation that exits non-zero after its figure line")
    assert runner.result("sequencer.failures", 0, BENCH_OUTPUT) == 469
    with pytest.raises(runner.BenchError):
        runner.result("sequencer.failures", 1, BENCH_OUTPUT)


def test_missing_source_fails(tmp_path):
    print("a bench whose source file is missing")
    with pytest.raises(runner.BenchError, match="missing"):
        runner.simulate(["sequencer.failures"], "sequencer_tb", ["rtl/no_such_file.sv"], tmp_path)


def test_failures_add_over_both_simulations():
    print("summing the bench's and the reset test's failures, in both orders")
    bench = (["sequencer.failures"], {"sequencer.failures": 3})
    reset = (["sequencer.unknown_outputs", "sequencer.failures"],
             {"sequencer.unknown_outputs": 1, "sequencer.failures": 20})
    expected = {"sequencer.failures": 23, "sequencer.unknown_outputs": 1}
    assert runner.totals([bench, reset]) == expected
    assert runner.totals([reset, bench]) == expected


def test_failed_simulation_withholds_its_figures():
    print("a reset test that did not finish, before and after the bench")
    bench = (["sequencer.failures"], {"sequencer.failures": 0})
    reset = (["sequencer.unknown_outputs", "sequencer.failures"], None)
    assert runner.totals([bench, reset]) == {}
    assert runner.totals([reset, bench]) == {}
    assert runner.totals([bench]) == {"sequencer.failures": 0}


def reset_test(sequencer, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return runner.simulate(RESET_FIGURES, "sequencer_reset_tb", [str(sequencer), RESET_SOURCES[1]], folder)


def test_reset_test_passes_the_sequencer(tmp_path):
    print("running the reset test on the sequencer")
    counts = reset_test(ROOT / RESET_SOURCES[0], tmp_path)
    assert counts == {"sequencer.unknown_outputs": 0, "sequencer.failures": 0}
    log = (tmp_path / "sequencer_reset_tb.log").read_text()
    assert re.search(r"^0 falling edges with mixed pins", log, re.MULTILINE)
    assert log.count("pins dropped at falling edge 2 after rst_n fell") == 10


def test_reset_test_fails_a_decision_without_synchroniser(tmp_path):
    print("running the reset test on a sequencer whose decision flop samples rst_n itself")
    text = (ROOT / RESET_SOURCES[0]).read_text()
    decision = "in_reset   <= reset_meta && reset_request;"
    assert text.count(decision) == 1
    sequencer = tmp_path / "sequencer.sv"
    sequencer.write_text(text.replace(decision, "in_reset   <= reset_request;"))
    counts = reset_test(sequencer, tmp_path)
    # The falls at an edge may take that edge as their first, so 8 of the 10 cases fail.
    assert counts["sequencer.failures"] >= 8
    log = (tmp_path / "sequencer_reset_tb.log").read_text()
    assert "changed before the reset reached them" in log
    assert "pins dropped at falling edge 2 after rst_n fell" not in log


def test_reset_test_fails_pins_that_clear_after_the_state(tmp_path):
    print("running the reset test on a sequencer whose state takes reset from rst_n, its pins an edge later")
    text = (ROOT / RESET_SOURCES[0]).read_text()
    state = "always_ff @(posedge clk or posedge in_reset) begin\n        if (in_reset) begin"
    pins = "always_ff @(negedge clk or posedge in_reset) begin\n        if (in_reset) begin\n            EN"
    assert text.count(state) == 1 and text.count(pins) == 1
    text = text.replace(state, "always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) begin")
    text = text.replace(pins, "always_ff @(negedge clk) begin\n        if (in_reset) begin\n            EN")
    sequencer = tmp_path / "sequencer.sv"
    sequencer.write_text(text)
    counts = reset_test(sequencer, tmp_path)
    assert counts["sequencer.failures"] > 0
    log = (tmp_path / "sequencer_reset_tb.log").read_text()
    assert not re.search(r"^0 falling edges with mixed pins", log, re.MULTILINE)
    assert "are neither the held write" in log
