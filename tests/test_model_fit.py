"""Model parameter tests"""

import math

import pytest

from measure import model_fit

NETLIST = """* two subcircuits with wiring
.subckt column_slice BL BLB SAE VDD VSS
Cw0 BL BLB 1.5e-15
Cw1 BL VSS 4.5e-15
Cw2 SAE VSS 2f
Cw3 SAE SAE 9f
.ends
.subckt other BL VSS
C1 BL VSS 100f
.ends
"""


def test_printed_reads_every_name():
    text = "noise line\nwordline_ns = 5.0e-01\n  split_mv =  9.0e+02\n"
    assert model_fit.printed(text, ["wordline_ns", "split_mv"]) == {"wordline_ns": 0.5, "split_mv": 900.0}


def test_printed_fails_on_a_missing_name():
    with pytest.raises(ValueError, match="split_mv"):
        model_fit.printed("wordline_ns = 0.5\n", ["wordline_ns", "split_mv"])


def test_printed_fails_on_a_garbled_value():
    with pytest.raises(ValueError, match="not a number"):
        model_fit.printed("wordline_ns = 0.5ns\n", ["wordline_ns"])
    with pytest.raises(ValueError):
        model_fit.printed("wordline_ns = nan\n", ["wordline_ns"])


def test_net_capacitance_sums_only_its_subcircuit():
    assert model_fit.net_capacitance_ff(NETLIST, "column_slice", "BL") == pytest.approx(6.0)
    assert model_fit.net_capacitance_ff(NETLIST, "column_slice", "BLB") == pytest.approx(1.5)


def test_net_capacitance_reads_suffixes_and_skips_a_net_to_itself():
    assert model_fit.net_capacitance_ff(NETLIST, "column_slice", "SAE") == pytest.approx(2.0)


def test_net_capacitance_fails_without_the_subcircuit():
    with pytest.raises(ValueError, match="no subcircuit"):
        model_fit.net_capacitance_ff(NETLIST, "nokit_slice", "BL")


def test_slope_of_a_known_ramp():
    # 2 V/ns passes 100 mV at 0.05 ns and 300 mV at 0.15 ns
    assert model_fit.slope_v_per_ns(0.05, 0.15) == pytest.approx(2.0)


def test_slope_fails_on_swapped_crossings():
    with pytest.raises(ValueError):
        model_fit.slope_v_per_ns(0.15, 0.05)


def test_bitline_capacitance_of_a_known_current():
    # 60 uA moving a bitline at 2 V/ns is 30 fF
    assert model_fit.bitline_ff(60.0, 2.0) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        model_fit.bitline_ff(-60.0, 2.0)


def test_average_current_of_a_known_split():
    # 30 fF moved by 600 mV in 0.3 ns is 60 uA
    assert model_fit.average_current_ua(30.0, 600.0, 0.3) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        model_fit.average_current_ua(30.0, 600.0, 0.0)


def test_regeneration_recovers_a_known_law_in_both_orders():
    supply = 1.8

    def delay(split_mv):
        return 0.25 + 0.04 * math.log(1000 * supply / split_mv)

    for first, second in ((800.0, 150.0), (150.0, 800.0)):
        output, time_constant = model_fit.regeneration(first, delay(first), second, delay(second), supply)
        assert output == pytest.approx(0.25)
        assert time_constant == pytest.approx(0.04)


def test_regeneration_fails_on_equal_or_negative_splits():
    with pytest.raises(ValueError, match="too close"):
        model_fit.regeneration(500.0, 0.3, 510.0, 0.31, 1.8)
    with pytest.raises(ValueError, match="positive"):
        model_fit.regeneration(-2.0, 0.3, 500.0, 0.31, 1.8)


def test_access_error_in_both_directions():
    assert model_fit.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_fit.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_fit.access_error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model_fit.access_error_pct(1.0, 0.0)


def test_three_sigma_bound_of_known_samples():
    # mean 3, sigma with n - 1 of sqrt(2.5)
    assert model_fit.three_sigma_bound([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(3 + 3 * math.sqrt(2.5))
    assert model_fit.three_sigma_bound([-1.0, 1.0, -1.0, 1.0]) == pytest.approx(3 * math.sqrt(4 / 3))


def test_three_sigma_bound_takes_the_far_side_of_either_sign():
    positive = [2.0, 6.0, 4.0, 8.0, 0.0]
    negative = [-value for value in positive]
    expected = 4 + 3 * math.sqrt(10)
    assert model_fit.three_sigma_bound(positive) == pytest.approx(expected)
    assert model_fit.three_sigma_bound(negative) == pytest.approx(expected)
    assert model_fit.three_sigma_bound(reversed(positive)) == pytest.approx(expected)


def test_three_sigma_bound_fails_on_garbled_or_equal_samples():
    with pytest.raises(ValueError, match="too few"):
        model_fit.three_sigma_bound([1.0, 2.0])
    with pytest.raises(ValueError, match="not a finite"):
        model_fit.three_sigma_bound([1.0, float("nan"), 2.0])
    with pytest.raises(ValueError, match="not a finite"):
        model_fit.three_sigma_bound([1.0, "2.0", 3.0])
    with pytest.raises(ValueError, match="no mismatch"):
        model_fit.three_sigma_bound([-9.57, -9.57, -9.57, -9.57])
