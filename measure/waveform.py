"""Tables written by ngspice's wrdata"""

import math
import os
import re

import numpy

# a read-back output counts as a bit within these shares of the supply
HIGH_SHARE = 0.8
LOW_SHARE = 0.2


def name_of(column):
    """v(xdut.wl3) and xdut.wl3 name the same node."""
    match = re.fullmatch(r"v\((.*)\)", column.strip().lower())
    return match[1] if match else column.strip().lower()


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by node name."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such table")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if len(header) < 2 or not rows:
        raise ValueError(f"{path}: no header or no rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows of unequal length")
    try:
        values = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    time = values[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {"time": time} | {name_of(name): values[:, index] for index, name in enumerate(header) if index}


def column(table, name):
    try:
        return table[name_of(name)]
    except KeyError:
        raise KeyError(f"the table has no column {name}") from None


def value_at(table, name, time):
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:.4g} s is outside the table, {times[0]:.4g} to {times[-1]:.4g} s")
    return float(numpy.interp(time, times, column(table, name)))


def span(table, name, start, stop):
    """Lowest and highest value between two times, the ends included."""
    times, values = table["time"], column(table, name)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"{start:.4g} to {stop:.4g} s is outside the table")
    inside = values[(times > start) & (times < stop)]
    ends = [value_at(table, name, start), value_at(table, name, stop)]
    return float(min(inside.min(initial=math.inf), *ends)), float(max(inside.max(initial=-math.inf), *ends))


def holds(level, bit, vdd):
    """Whether a level stands at the rail of a bit."""
    return level > HIGH_SHARE * vdd if bit else level < LOW_SHARE * vdd


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is {text!r}, not a supply") from None
    if not 0.5 < value < 5:
        raise ValueError(f"SIGNOFF_VDD is {value} V, not a supply of this macro")
    return value
