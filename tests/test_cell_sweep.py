"""Cell sweep tests"""

import pathlib

import pytest

from measure import cell_sweep

BITCELL = """**.subckt bitcell7t BL BLB WL CTRL Q QB GQ GQB L VDD VSS
XM1 Q GQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XM2 Q GQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1
XM4 QB GQB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1
XM5 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM7 Q CTRL L VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1
**.ends
"""


def test_widths_reach_only_their_devices():
    print("resizing a bitcell netlist")
    lines = cell_sweep.resized(BITCELL, {"pulldown": 0.84, "link": 2.7}).splitlines()
    widths = {line.split()[0]: next(word for word in line.split() if word.startswith("W=")) for line in lines if line.startswith("XM")}
    assert widths == {"XM1": "W=0.42", "XM2": "W=0.84", "XM4": "W=0.84", "XM5": "W=0.42", "XM7": "W=2.7"}


def test_missing_device_fails():
    with pytest.raises(ValueError):
        cell_sweep.resized(BITCELL.replace("XM7", "XM8"), {"pulldown": 0.84, "link": 2.7})


def test_configuration_names_the_sweep_netlists_and_drops_faults():
    text = pathlib.Path("signoff/purl_pair.toml").read_text()
    swept = cell_sweep.configuration(text, "sweep_a", "build/sweep/sweep_a")
    assert swept.startswith('name = "sweep_a"')
    assert 'schematic = "build/sweep/sweep_a/{cell}.spice"' in swept
    assert "[[fault]]" not in swept and "[[bench]]" in swept


def test_configuration_without_schematic_fails():
    with pytest.raises(ValueError):
        cell_sweep.configuration("[library]\n", "sweep_a", "build/sweep/sweep_a")


def test_worst_takes_either_end(tmp_path):
    for order in ((50.0, 80.0), (80.0, 50.0)):
        values = tmp_path / "values.csv"
        values.write_text("row,where,value,unit,netlist\n" + "".join(
            f'read_snm_normal_tt,"tt",{value},mV,schematic\n' for value in order) + "other,tt,1,mV,schematic\n")
        assert cell_sweep.worst(values, "read_snm_normal_tt", min) == 50.0
        assert cell_sweep.worst(values, "read_snm_normal_tt", max) == 80.0


def test_worst_of_an_absent_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nother,tt,1,mV,schematic\n")
    with pytest.raises(ValueError):
        cell_sweep.worst(values, "read_snm_normal_tt", min)
