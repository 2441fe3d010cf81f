"""Model parameters from block runs"""

import math
import re

SPLIT_LOW_V = 0.1
SPLIT_HIGH_V = 0.3

_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def printed(text, names):
    """Values that a run printed as 'name = number', for every name asked for."""
    values = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is printed as {match.group(2)!r}, not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is printed as {match.group(2)}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the run prints no {', '.join(missing)}")
    return values


def subcircuit_lines(text, subcircuit):
    """Lines inside one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = found = False
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
            if inside:
                yield line
            continue
        if inside:
            yield line
        if keyword == ".ends":
            inside = False
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {subcircuit}")


def net_capacitance_ff(netlist, subcircuit, net):
    """Wiring capacitance of one net of a subcircuit, all capacitors that touch it, in fF."""
    total = 0.0
    for line in subcircuit_lines(netlist, subcircuit):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = words[1:3]
        if net in ends and ends[0] != ends[1]:
            total += _farads(words[3])
    return total * 1e15


_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _farads(text):
    value = text.lower()
    try:
        return float(value)
    except ValueError:
        pass
    for suffix, scale in _SUFFIXES.items():
        if value.endswith(suffix):
            return float(value[:-1]) * scale
    raise ValueError(f"capacitance {text!r} is not a number")


def slope_v_per_ns(low_ns, high_ns):
    """Bitline split slope from the times at which it passes 100 and 300 mV."""
    if not high_ns > low_ns > 0:
        raise ValueError(f"split crossings at {low_ns} and {high_ns} ns are not in order")
    return (SPLIT_HIGH_V - SPLIT_LOW_V) / (high_ns - low_ns)


def bitline_ff(current_ua, slope):
    """Bitline capacitance that a cell current and a split slope imply (uA over V/ns is fF)."""
    if current_ua <= 0 or slope <= 0:
        raise ValueError(f"current {current_ua} uA and slope {slope} V/ns must both be positive")
    return current_ua / slope


def average_current_ua(capacitance_ff, split_mv, window_ns):
    """Mean cell current that moves a bitline of this capacitance by the split in the window."""
    if window_ns <= 0 or split_mv <= 0:
        raise ValueError(f"split {split_mv} mV in {window_ns} ns must both be positive")
    return capacitance_ff * split_mv / 1000 / window_ns


def regeneration(split_a_mv, delay_a_ns, split_b_mv, delay_b_ns, supply_v):
    """Output delay and regeneration time of delay = output + regeneration * ln(supply / split)."""
    if min(split_a_mv, split_b_mv) <= 0:
        raise ValueError("both splits must be positive")
    log_a = math.log(1000 * supply_v / split_a_mv)
    log_b = math.log(1000 * supply_v / split_b_mv)
    if abs(log_a - log_b) < 0.1:
        raise ValueError(f"splits of {split_a_mv} and {split_b_mv} mV are too close to fit")
    time_constant = (delay_a_ns - delay_b_ns) / (log_a - log_b)
    return delay_a_ns - time_constant * log_a, time_constant


def access_error_pct(model_ns, transistor_ns):
    """Model access time against the transistors', in percent of the transistors'."""
    if transistor_ns <= 0 or model_ns <= 0:
        raise ValueError(f"access times {model_ns} and {transistor_ns} ns must be positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def three_sigma_bound(samples):
    """Larger magnitude of mean plus and mean minus three sigma, sigma of the samples with n - 1."""
    values = list(samples)
    if len(values) < 3:
        raise ValueError(f"{len(values)} samples are too few for a sigma")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"sample {value!r} is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if sigma == 0:
        raise ValueError(f"all {len(values)} samples are {values[0]}, so no mismatch reached them")
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))
