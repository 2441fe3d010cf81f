"""Energy of the extracted macro by block and by net group"""

import dataclasses
import re

import numpy

from .model_fit import _farads, subcircuit_lines

SUPPLY, GROUND = "VDD", "VSS"

# A block draws at most a few mA, so 1 ohm drops at most a few mV of its supply.
SENSE_OHMS = 1.0

# Blocks of the macro, told by the flattened schematic path that extraction keeps in each net name.
# The first pattern that matches a net names its block.
BLOCK_RULES = [
    ("input latches", r"xcontrol_xlatch.*|[a-z0-9]+_latched"),
    ("timing", r"xcontrol_xtiming_.*|pre_n|wlen|sae|wen|sel|sel_n"),
    ("rows", r"xrows_.*|wl\d+|ctrl\d+"),
    ("sense and write", r"xbit\d+_xeven_x(sense|write)_.*|xbit\d+_(dl|dlb|so|so_n)"),
    ("columns", r"xbit\d+_(xeven_xcolumn|xodd)_.*|xbit\d+_blb?_(even|odd)"),
    ("output latches", r"xbit\d+_xlatch_.*|q\d"),
]

# Net groups of the wiring table, in the same way
GROUP_RULES = [
    ("pins", r"clk|en|we|a\d|d\d|pair|link"),
    ("latched inputs", r"[a-z0-9]+_latched"),
    ("wordlines", r"wl\d+"),
    ("CTRL lines", r"ctrl\d+"),
    ("WLEN", r"wlen"),
    ("PRE_N", r"pre_n"),
    ("SAE", r"sae"),
    ("SEL and SEL_N", r"sel|sel_n"),
    ("WEN", r"wen"),
    ("bitlines", r"xbit\d+_blb?_(even|odd)"),
    ("data lines and sense nodes", r"xbit\d+_(dl|dlb|so|so_n)"),
    ("cell nodes", r"xbit\d+_(xeven_xcolumn|xodd)_xpair\d+_q.*"),
    ("Q outputs", r"q\d"),
    ("timing inside", r"xcontrol_xtiming_.*"),
    ("input latches inside", r"xcontrol_xlatch.*"),
    ("row periphery inside", r"xrows_.*"),
    ("sense and write inside", r"xbit\d+_xeven_x(sense|write)_.*"),
    ("output latches inside", r"xbit\d+_xlatch_.*"),
]


def _classify(rules, net):
    for name, pattern in rules:
        if re.fullmatch(pattern, net, flags=re.IGNORECASE):
            return name
    return None


def block_of(net):
    return _classify(BLOCK_RULES, net)


def group_of(net):
    return _classify(GROUP_RULES, net) or "other"


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    rest: tuple


def parse(text, subcircuit="purl_pair"):
    """Transistors and capacitors of an extracted subcircuit."""
    devices, capacitors = [], []
    for line in subcircuit_lines(text, subcircuit):
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x" and len(words) >= 6:
            devices.append(Device(words[0], *words[1:5], tuple(words[5:])))
        elif letter == "c":
            if len(words) < 4:
                raise ValueError(f"capacitor line with no value: {line}")
            capacitors.append((words[1], words[2], _farads(words[3])))
    if not devices:
        raise ValueError(f"the subcircuit {subcircuit} holds no transistor")
    return devices, capacitors


def device_block(device):
    """Block of a transistor: that of the diffusion net that is not a rail, else of its gate.

    The precharge devices stand apart from the columns, so that their current against a raised
    wordline can be told."""
    if device.gate == "pre_n" and SUPPLY in (device.drain, device.source):
        return "precharge"
    for net in (device.drain, device.source, device.gate):
        if net not in (SUPPLY, GROUND):
            block = block_of(net)
            if block:
                return block
    return "other"


def supply_name(block):
    return "vdd_" + re.sub(r"\W+", "_", block)


def split_supply(text, subcircuit="purl_pair"):
    """The netlist with the supply of each block's transistors behind a sense resistor of its own.

    Only drain and source terminals move, so the wells stay on VDD and their leakage is left in the
    macro's total. The resistors are named rsplit_NAME inside the subcircuit. A 0 V source in their
    place stopped the run at tt with a time step too small on its branch."""
    devices, _ = parse(text, subcircuit)
    blocks = {device.name: device_block(device) for device in devices}
    used = sorted({blocks[device.name] for device in devices
                   if SUPPLY in (device.drain, device.source)})
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
        elif inside and keyword == ".ends":
            for block in used:
                node = supply_name(block)
                lines.append(f"rsplit_{node[4:]} {SUPPLY} {node} {SENSE_OHMS}")
            inside = False
        elif inside and words and words[0] in blocks and len(words) >= 6:
            node = supply_name(blocks[words[0]])
            terminals = [node if net == SUPPLY and index in (0, 2) else net
                         for index, net in enumerate(words[1:5])]
            line = " ".join([words[0], *terminals, *words[5:]])
        lines.append(line)
    return "\n".join(lines) + "\n", used


def net_capacitance(capacitors):
    """Wiring capacitance that each net charges, a coupling capacitor counted on both of its nets."""
    totals = {}
    for first, second, value in capacitors:
        if first == second:
            continue
        for net in (first, second):
            if net not in (SUPPLY, GROUND, "0"):
                totals[net] = totals.get(net, 0.0) + value
    return totals


def rise(values):
    """Sum of every rise of a waveform, in volts."""
    steps = numpy.diff(numpy.asarray(values, dtype=float))
    return float(steps[steps > 0].sum())


def charging_energy(capacitance, swing, supply_v):
    """Energy drawn from the supply to charge a capacitance through its rises: C times V times the rise."""
    return capacitance * supply_v * swing


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return time[inside], values[inside]


def average(time, values, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule."""
    time, values = window(time, values, start, stop)
    return float(numpy.trapezoid(values, time) / (time[-1] - time[0]))


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient, by lower-case name."""
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section, not an ngspice binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
        if line.strip().lower() == "variables:":
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data, not a transient")
    if len(names) != variables:
        raise ValueError(f"{path}: {len(names)} names for {variables} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise ValueError(f"{path}: {len(body)} bytes of data where {8 * variables * points} are due")
    values = numpy.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    return {name: values[:, index] for index, name in enumerate(names)}


def ports(netlist_text, instance_text, subcircuit="purl_pair"):
    """Nets outside the instance that its ports reach, by port name."""
    header = next(subcircuit_lines(netlist_text, subcircuit)).split()[2:]
    joined = " ".join(line[1:] if line.startswith("+") else line for line in instance_text.splitlines())
    words = joined.split()
    if len(words) != len(header) + 2 or words[-1] != subcircuit:
        raise ValueError(f"the instance {words[:1]} does not give the {len(header)} ports of {subcircuit}")
    return dict(zip(header, words[1:-1]))


def node_vector(vectors, net, outside=None):
    """The voltage vector of a net of the macro instance xdut, or of the net that a port reaches."""
    names = [f"v(xdut.{net})".lower(), f"xdut.{net}".lower()]
    if outside and net in outside:
        names = [f"v({outside[net]})".lower(), outside[net].lower()]
    for name in names:
        if name in vectors:
            return vectors[name]
    raise KeyError(f"the run saved no voltage of xdut.{net}")


def current_vector(vectors, source):
    """The branch current of a voltage source, under either of ngspice's names for it."""
    for name in (f"i({source})".lower(), f"{source}#branch".lower()):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"the run saved no current of {source}")


def wiring_table(vectors, capacitors, supply_v, start, stop, outside=None):
    """Charging energy of the drawn wiring in each net group, in joules over the window. Pins driven
    from outside the macro are left out, since their charge comes from the bench's supply."""
    time = vectors["time"]
    groups, missing = {}, []
    for net, capacitance in net_capacitance(capacitors).items():
        try:
            values = node_vector(vectors, net, outside)
        except KeyError:
            missing.append(net)
            continue
        _, values = window(time, values, start, stop)
        group = group_of(net)
        if group == "pins":
            continue
        groups[group] = groups.get(group, 0.0) + charging_energy(capacitance, rise(values), supply_v)
    return groups, missing


def block_current(vectors, supply_node, block):
    """Current that a block draws through its sense resistor, from the supply node outside xdut."""
    inner = node_vector(vectors, supply_name(block))
    outer = vectors.get(f"v({supply_node})".lower(), vectors.get(supply_node.lower()))
    if outer is None:
        raise KeyError(f"the run saved no voltage of {supply_node}")
    return (outer - inner) / SENSE_OHMS


def overlap_energy(vectors, current, supply_v, start, stop, wordlines, enable, on_below):
    """Energy that a block draws while any wordline is above a tenth of the supply and its own
    active-low enable is below on_below: the precharge against a raised wordline. The current is
    the one drawn from the supply."""
    time = vectors["time"]
    inside = (time >= start) & (time <= stop)
    time = time[inside]
    raised = numpy.zeros(time.shape, dtype=bool)
    for line in wordlines:
        raised |= node_vector(vectors, line)[inside] > 0.1 * supply_v
    both = raised & (node_vector(vectors, enable)[inside] < on_below)
    drawn = current[inside] * supply_v * both
    return float(numpy.trapezoid(drawn, time))
