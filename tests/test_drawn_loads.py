"""Tests of the drawn line loads"""

import pytest

from measure import drawn_loads


def macro(scale=1.0):
    lines = [".subckt purl_pair VDD VSS", "X0 a b VSS VSS n"]
    nets = ["pre_n", "sae", "wen", "sel", "sel_n"] + [f"wl{row}" for row in range(16)]
    nets += [f"ctrl{pair}" for pair in range(8)] + [f"d{bit}_latched" for bit in range(8)]
    nets += [f"xbit{bit}_{line}_odd" for bit in range(8) for line in ("bl", "blb")]
    lines += [f"C{index} {net} VSS {(index + 10) * scale}f" for index, net in enumerate(nets)]
    return "\n".join(lines + [".ends purl_pair"]) + "\n"


def slice_netlist():
    lines = [".subckt column_slice VDD VSS", "X0 a b VSS VSS n"]
    ports = ["PRE_N", "SAE", "WEN", "SEL", "SEL_N", "CTRL0"] + [f"WL{row}" for row in range(16)]
    lines += [f"C{index} {port} VSS 1f" for index, port in enumerate(ports)]
    return "\n".join(lines + [".ends column_slice"]) + "\n"


def test_lines_lose_the_slice_share_and_keep_the_rest():
    print("taking one slice off the macro's lines")
    loads = drawn_loads.wiring_ff(macro(), slice_netlist())
    assert loads["pre_n"] == pytest.approx(10 - 1)
    assert loads["sel_n"] == pytest.approx(14 - 1)
    # wl0 to wl15 carry 15 to 30 fF, so their mean is 22.5 fF, less the slice's 1 fF a row
    assert loads["wordline"] == pytest.approx(22.5 - 1)
    # the bitlines and latched data lines stay whole
    assert loads["data"] == pytest.approx(sum(range(39, 47)) / 8)


def test_doubled_wiring_doubles_the_load():
    single = drawn_loads.wiring_ff(macro(), slice_netlist())
    double = drawn_loads.wiring_ff(macro(2.0), slice_netlist())
    assert double["sae"] == pytest.approx(2 * 11 - 1)
    assert double["sae"] > single["sae"]


def test_a_missing_line_or_a_slice_heavier_than_its_line_fails():
    with pytest.raises(ValueError, match="no wiring on sae"):
        drawn_loads.wiring_ff(macro().replace(" sae VSS", " other VSS"), slice_netlist())
    with pytest.raises(ValueError, match="holds"):
        drawn_loads.wiring_ff(macro(), slice_netlist().replace("C0 PRE_N VSS 1f", "C0 PRE_N VSS 50f"))
    with pytest.raises(ValueError, match="no subcircuit"):
        drawn_loads.wiring_ff(macro().replace("purl_pair", "nokit"), slice_netlist())


def test_params_are_written_in_femtofarads():
    text = drawn_loads.spice({"sae": 60.97123})
    assert ".param drawn_sae=60.971f" in text.splitlines()
