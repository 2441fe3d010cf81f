"""Tests of the energy measurement"""

import numpy
import pytest

from measure import energy

NETLIST = """* two blocks
.subckt purl_pair CLK VDD VSS
X0 pre_n xcontrol_xtiming_go_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
X1 pre_n xcontrol_xtiming_go_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X2 VDD pre_n xbit0_bl_even VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 wl3 xrows_xrow1_sel_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 pre_n VSS 10f
C1 pre_n wl3 2f
C2 wl3 VDD 5f
C3 VDD VSS 100f
.ends purl_pair
.subckt other A B
X9 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends other
"""


def test_blocks_and_groups_are_told_by_net_names():
    print("classifying nets")
    assert energy.block_of("xcontrol_xtiming_rep1") == "timing"
    assert energy.block_of("a3_latched") == "input latches"
    assert energy.block_of("wl12") == "rows"
    assert energy.block_of("xbit4_so_n") == "sense and write"
    assert energy.block_of("xbit4_blb_odd") == "columns"
    assert energy.block_of("xbit7_xlatch_set") == "output latches"
    assert energy.block_of("VDD") is None
    assert energy.group_of("sel_n") == "SEL and SEL_N"
    assert energy.group_of("d3_latched") == "latched inputs"
    assert energy.group_of("D3") == "pins"
    assert energy.group_of("a_27_47#") == "other"


def test_supply_moves_to_one_source_a_block():
    print("splitting the supply of a small netlist")
    split, blocks = energy.split_supply(NETLIST)
    assert blocks == ["precharge", "rows", "timing"]
    lines = split.splitlines()
    assert "X0 pre_n xcontrol_xtiming_go_n vdd_timing VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15" in lines
    assert "X2 vdd_precharge pre_n xbit0_bl_even VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert "X3 wl3 xrows_xrow1_sel_n vdd_rows VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15" in lines
    assert "rsplit_timing VDD vdd_timing 1.0" in lines
    # the nfet, the body and the other subcircuit keep their nets
    assert "X1 pre_n xcontrol_xtiming_go_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15" in lines
    assert "X9 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert lines.index("rsplit_timing VDD vdd_timing 1.0") < lines.index(".ends purl_pair")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        energy.split_supply(NETLIST.replace("purl_pair", "nokit_macro"))
    with pytest.raises(ValueError, match="no transistor"):
        energy.parse(".subckt purl_pair A\nC0 A VSS 1f\n.ends\n")
    with pytest.raises(ValueError, match="no value"):
        energy.parse(".subckt purl_pair A\nX0 A A VSS VSS n\nC0 A VSS\n.ends\n")


def test_coupling_counts_on_both_nets_and_rails_are_left_out():
    print("summing net capacitance")
    _, capacitors = energy.parse(NETLIST)
    totals = energy.net_capacitance(capacitors)
    assert totals["pre_n"] == pytest.approx(12e-15)
    assert totals["wl3"] == pytest.approx(7e-15)
    assert "VDD" not in totals and "VSS" not in totals


def test_rise_counts_only_rising_steps():
    print("summing rises")
    assert energy.rise([0, 1, 0.5, 1.5]) == pytest.approx(2.0)
    assert energy.rise([1.8, 0.9, 0.0]) == 0.0
    # a full cycle of a 10 fF line at 1.8 V draws C V^2 from the supply
    assert energy.charging_energy(10e-15, energy.rise([0, 1.8, 0]), 1.8) == pytest.approx(32.4e-15)


def test_average_of_a_ramp_is_its_middle():
    time = numpy.linspace(0, 10e-9, 101)
    assert energy.average(time, time * 1e8, 0, 10e-9) == pytest.approx(0.5)
    assert energy.average(time, time * 1e8, 5e-9, 10e-9) == pytest.approx(0.75)
    with pytest.raises(ValueError, match="fewer than two points"):
        energy.average(time, time, 20e-9, 30e-9)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = numpy.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_reads_back(tmp_path):
    print("reading a small raw file")
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(xdut.wl3)", "i(vmacro)"], [[0, 0, -1e-3], [1e-9, 1.8, -2e-3]])
    vectors = energy.read_raw(path)
    assert vectors["time"][1] == pytest.approx(1e-9)
    assert energy.node_vector(vectors, "wl3")[1] == pytest.approx(1.8)
    assert energy.current_vector(vectors, "vmacro")[0] == pytest.approx(-1e-3)
    with pytest.raises(KeyError):
        energy.node_vector(vectors, "wl4")
    with pytest.raises(KeyError):
        energy.current_vector(vectors, "vother")


def test_garbled_raw_files_fail(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="no binary section"):
        energy.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 0], [1, 1]], points=5)
    with pytest.raises(ValueError, match="bytes of data"):
        energy.read_raw(path)


def test_overlap_counts_only_where_wordline_and_precharge_meet():
    print("integrating the precharge current against a raised wordline")
    time = numpy.linspace(0, 10e-9, 1001)
    wordline = numpy.where((time > 2e-9) & (time < 4e-9), 1.8, 0.0)
    # precharge on (low) from 3 ns, so the two overlap for 1 ns
    pre_n = numpy.where(time > 3e-9, 0.0, 1.8)
    vectors = {"time": time, "v(xdut.wl0)": wordline, "v(xdut.pre_n)": pre_n}
    current = numpy.full_like(time, 1e-3)
    joules = energy.overlap_energy(vectors, current, 1.8, 0, 10e-9, ["wl0"], "pre_n", 1.35)
    assert joules == pytest.approx(1.8e-12, rel=0.02)
    # with the precharge off throughout nothing counts
    vectors["v(xdut.pre_n)"] = numpy.full_like(time, 1.8)
    assert energy.overlap_energy(vectors, current, 1.8, 0, 10e-9, ["wl0"], "pre_n", 1.35) == 0.0


def test_block_current_is_the_drop_over_the_sense_resistor():
    time = numpy.linspace(0, 1e-9, 3)
    vectors = {"time": time, "v(vdd_macro)": numpy.full(3, 1.8), "v(xdut.vdd_timing)": numpy.full(3, 1.797)}
    assert energy.block_current(vectors, "vdd_macro", "timing") == pytest.approx(numpy.full(3, 3e-3))
    with pytest.raises(KeyError):
        energy.block_current(vectors, "vdd_other", "timing")
    with pytest.raises(KeyError):
        energy.block_current(vectors, "vdd_macro", "rows")


def test_wiring_table_groups_and_reports_unsaved_nets():
    print("grouping wiring energy")
    time = numpy.linspace(0, 10e-9, 11)
    _, capacitors = energy.parse(NETLIST)
    vectors = {"time": time, "v(xdut.pre_n)": numpy.where(time > 5e-9, 1.8, 0.0)}
    groups, missing = energy.wiring_table(vectors, capacitors, 1.8, 0, 10e-9)
    assert groups["PRE_N"] == pytest.approx(12e-15 * 1.8 * 1.8)
    assert missing == ["wl3"]


def test_ports_map_to_the_nets_outside():
    outside = energy.ports(NETLIST, "xdut clk_pin\n+ vdd_macro 0 purl_pair")
    assert outside == {"CLK": "clk_pin", "VDD": "vdd_macro", "VSS": "0"}
    time = numpy.linspace(0, 1e-9, 3)
    vectors = {"time": time, "v(clk_pin)": time * 1e9}
    assert energy.node_vector(vectors, "CLK", outside)[2] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="ports"):
        energy.ports(NETLIST, "xdut clk_pin 0 purl_pair")
