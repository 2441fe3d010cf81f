"""Butterfly largest squares"""

import numpy as np
import pytest

from measure.butterfly import largest_squares, load_butterfly

SUPPLY = 1.8


def step_inverter(trip, edge=1e-4):
    print(f"step inverter, trip at {trip} V")
    inputs = np.array([0.0, trip - edge, trip + edge, SUPPLY])
    outputs = np.array([SUPPLY, SUPPLY, 0.0, 0.0])
    return inputs, outputs


def linear_inverter(low, high, supply=1.0, points=1001):
    print(f"linear inverter, falling from {low} to {high} V")
    inputs = np.linspace(0.0, supply, points)
    outputs = np.clip(supply * (high - inputs) / (high - low), 0.0, supply)
    return inputs, outputs


# Step inverters give rectangular lobes of known size

def test_step_inverters_upper_lobe_smaller():
    squares = largest_squares(*step_inverter(0.7), *step_inverter(1.0))
    assert squares.upper == pytest.approx(0.7, abs=1e-3)
    assert squares.lower == pytest.approx(1.0, abs=1e-3)
    assert squares.smaller == pytest.approx(0.7, abs=1e-3)


def test_step_inverters_lower_lobe_smaller():
    squares = largest_squares(*step_inverter(1.1), *step_inverter(0.8))
    assert squares.upper == pytest.approx(1.0, abs=1e-3)
    assert squares.lower == pytest.approx(0.7, abs=1e-3)
    assert squares.smaller == pytest.approx(0.7, abs=1e-3)


def test_symmetric_step_inverters():
    squares = largest_squares(*step_inverter(0.9), *step_inverter(0.9))
    assert squares.upper == pytest.approx(0.9, abs=1e-3)
    assert squares.lower == pytest.approx(0.9, abs=1e-3)


# A gain of 5 between 0.4 and 0.6 V on a 1 V supply leaves a square of 0.4 V

def test_linear_inverters():
    curve = linear_inverter(0.4, 0.6)
    squares = largest_squares(*curve, *curve)
    assert squares.upper == pytest.approx(0.4, abs=2e-3)
    assert squares.lower == pytest.approx(0.4, abs=2e-3)


# A low level lifted to 0.2 V leaves 0.24 V on the slope of the other curve

def test_read_disturbed_low_level_shrinks_lobe():
    inputs, outputs = linear_inverter(0.4, 0.6)
    lifted = np.maximum(outputs, 0.2)
    squares = largest_squares(inputs, lifted, inputs, outputs)
    assert squares.upper == pytest.approx(0.4, abs=2e-3)
    assert squares.lower == pytest.approx(0.24, abs=2e-3)


def test_read_disturbed_low_level_on_curve_two():
    inputs, outputs = linear_inverter(0.4, 0.6)
    lifted = np.maximum(outputs, 0.2)
    squares = largest_squares(inputs, outputs, inputs, lifted)
    assert squares.upper == pytest.approx(0.24, abs=2e-3)
    assert squares.lower == pytest.approx(0.4, abs=2e-3)


# Inverters that cannot hold a state leave one lobe empty

def test_missing_lobe_gives_zero():
    inputs = np.linspace(0.0, 1.0, 1001)
    weak = 1.0 - 0.9 * inputs
    squares = largest_squares(inputs, weak, inputs, weak)
    assert squares.smaller == pytest.approx(0.0, abs=1e-9)


# Garbled input raises

@pytest.mark.parametrize("case", ["empty", "nan", "garbage", "lengths", "rising", "backwards"])
def test_garbled_curve_raises(case):
    print(f"garbled curve: {case}")
    inputs, outputs = step_inverter(0.9)
    good = (inputs, outputs)
    bad = {
        "empty": (np.array([]), np.array([])),
        "nan": (inputs, np.where(inputs > 1.0, np.nan, outputs)),
        "garbage": (np.linspace(0, SUPPLY, 50), np.random.default_rng(1).uniform(0, SUPPLY, 50)),
        "lengths": (inputs, outputs[:-1]),
        "rising": (inputs, outputs[::-1]),
        "backwards": (inputs[::-1], outputs),
    }[case]
    with pytest.raises(ValueError):
        largest_squares(*good, *bad)
    with pytest.raises(ValueError):
        largest_squares(*bad, *good)


def test_load_round_trip(tmp_path):
    inputs, outputs = linear_inverter(0.4, 0.6, points=101)
    path = tmp_path / "butterfly.txt"
    np.savetxt(path, np.column_stack([inputs, outputs, inputs, outputs]))
    squares = largest_squares(*load_butterfly(path))
    assert squares.smaller == pytest.approx(0.4, abs=2e-3)


def test_load_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_butterfly(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "0 1 0 1\n1 0 1 0\n", "a b c d\n" * 4, "0 1 0\n" * 4,
                                  "0 1 0 1\n0.5 0.5 0.6 0.5\n1 0 1 0\n"])
def test_load_garbled_file_raises(tmp_path, text):
    path = tmp_path / "butterfly.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        load_butterfly(path)

