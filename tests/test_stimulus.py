"""Stimulus writer tests"""

import re

import pytest

from measure import sequence, stimulus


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
