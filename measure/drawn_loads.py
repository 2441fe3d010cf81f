"""Drawn wiring of the macro's lines, for the block benches"""

import sys

from . import model_fit

# Lines of the block benches, each as the macro's nets and the slice's port of the same line. The
# block benches hold one slice of their own, so its wiring is taken off the macro's.
LINES = {
    "pre_n": (["pre_n"], "PRE_N"),
    "sae": (["sae"], "SAE"),
    "wen": (["wen"], "WEN"),
    "sel": (["sel"], "SEL"),
    "sel_n": (["sel_n"], "SEL_N"),
    "wordline": ([f"wl{row}" for row in range(16)], None),
    "ctrl": ([f"ctrl{pair}" for pair in range(8)], "CTRL0"),
    "bitline": ([f"xbit{bit}_{line}_odd" for bit in range(8) for line in ("bl", "blb")], None),
    "data": ([f"d{bit}_latched" for bit in range(8)], None),
}


def wiring_ff(macro, slice_netlist):
    """Each line's drawn wiring in the macro less one slice's, in fF; a line on many nets takes their mean.
    The bitlines and latched data lines are whole, since the benches that take them hold no slice of
    their own on them."""
    loads = {}
    for name, (nets, port) in LINES.items():
        total = sum(model_fit.net_capacitance_ff(macro, "purl_pair", net) for net in nets) / len(nets)
        if total <= 0:
            raise ValueError(f"the extracted macro has no wiring on {nets[0]}")
        own = model_fit.net_capacitance_ff(slice_netlist, "column_slice", port) if port else 0.0
        if own >= total:
            raise ValueError(f"the slice's {port} holds {own:.2f} fF of the macro's {total:.2f} fF")
        loads[name] = total - own
    # a wordline in the slice is one of 16, so its share is the mean over the slice's rows
    rows = [model_fit.net_capacitance_ff(slice_netlist, "column_slice", f"WL{row}") for row in range(16)]
    loads["wordline"] -= sum(rows) / len(rows)
    return loads


def spice(loads):
    lines = ["* drawn wiring of the macro's lines less one slice's, written by measure/drawn_loads.py"]
    lines += [f".param drawn_{name}={value:.3f}f" for name, value in loads.items()]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m measure.drawn_loads MACRO_NETLIST SLICE_NETLIST OUTPUT")
    macro_path, slice_path, output = arguments
    with open(macro_path) as macro, open(slice_path) as slice_netlist:
        loads = wiring_ff(macro.read(), slice_netlist.read())
    for name, value in loads.items():
        print(f"drawn_loads: {name} {value:.2f} fF")
    with open(output, "w") as stream:
        stream.write(spice(loads))


if __name__ == "__main__":
    main(sys.argv[1:])
