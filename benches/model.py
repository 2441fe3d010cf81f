"""Model bench: block runs, the model in Icarus, and the macro's read in transistors"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model_fit, read_check, sequence, stimulus, waveform  # noqa: E402

ROOT = Path.cwd()
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

BLOCKS = {
    "control": ["wordline_ns", "sense_enable_ns", "dependable_wordline_ns", "dependable_sense_enable_ns",
                "wordline_fall_ns", "row_b_peak_mv"],
    "column": ["normal_100_ns", "normal_300_ns", "sense_edge_ns", "window1_ns", "window5_ns", "wordline_fall1_ns",
               *[f"split{read}_mv" for read in range(1, 6)], *[f"delay{read}_ns" for read in range(1, 6)]],
    "cell": ["cell_current_ua", "dependable_current_ua"],
}
MODEL = ["model.access_ns", "model.dependable_access_ns", "model.normal_split_mv", "model.dependable_split_mv",
         "model.read_errors", "model.violations"]
SHORTEST_WINDOW_NS = 0.2

MARCH = ["normal_failures", "dependable_failures", "reads", "conflicts", "violations", "failures",
         "rule_checks", "rule_failures", "rule_conflicts"]

# Gates of the other seven bits that the column run adds to their drawn wiring: 14 cells of 0.8 fF on
# a wordline, seven sense amplifiers and output latches of about 3 fF on SAE, 14 precharges of about
# 2 fF on PRE_N.
OTHER_WORDLINE_GATES_FF = 14 * 0.8
OTHER_SAE_GATES_FF = 7 * 3.0
OTHER_PRE_N_GATES_FF = 14 * 2.0

# Ten offset samples at fixed seeds, about 5 s each, give the sigma to about a quarter.
OFFSET_SEEDS = range(1, 11)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set; run this bench through signoff")
    return value


def spice(folder, name, body, ahead=""):
    """Run one deck of header, netlist and body, and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"purl-pair model bench, {name}\n"
                    f"{ahead}"
                    f".include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n"
                    f"{body}\n.end\n")
    output = folder / f"{name}.log"
    log(f"simulating the {name} run")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"model: ngspice failed on {name} (exit {result.returncode}), see {output}")
    return result.stdout


def block(folder, name, values=None):
    settings = "".join(f".param {key}={value:.6g}\n" for key, value in (values or {}).items())
    text = spice(folder, name, f"{settings}.include {ROOT}/benches/model/{name}.spice")
    return model_fit.printed(text, BLOCKS[name])


def other_bits_wiring():
    """Drawn wiring of the other seven bits on each line that the column run drives, in fF: the whole
    macro's extracted wiring of the line less the bit tile's own."""
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()

    def other(macro_nets, tile_net):
        macro = sum(model_fit.net_capacitance_ff(netlist, "purl_pair", net) for net in macro_nets) / len(macro_nets)
        return macro - model_fit.net_capacitance_ff(netlist, "bit_tile", tile_net)

    return {
        "wordline": other(["wl0", "wl2", "wl4"], "WL0"),
        "sae": other(["sae"], "SAE"),
        "pre_n": other(["pre_n"], "PRE_N"),
    }


def array_contents(folder):
    """Every cell of the extracted macro at 1, so that rows A and B of each pair agree when linked."""
    cells = [[1] * sequence.COLUMNS for _ in range(sequence.ROWS)]
    lines = stimulus.initial_conditions(cells, naming="macro")
    (folder / "control_cells.spice").write_text("* array contents of the control run\n" + "\n".join(lines) + "\n")


def transistor_read(folder):
    """The read bench's deck on the whole macro, judged by the read bench's own check."""
    spice(folder, "read", bench_deck("read"))
    table = waveform.read_table(folder / "read.txt")
    return read_check.judge(table, sequence.SEQUENCES["read"](), float(environment("SIGNOFF_VDD")))


def bench_deck(name, *dropped):
    """A bench's deck without its title, its end and the lines that start as one of dropped."""
    lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if line.strip().lower() != ".end" and not line.strip().lower().startswith(dropped))


def offset_samples(folder):
    """Sense amplifier offset at each fixed seed, with the kit's mismatch models."""
    # The header supplies the corner's supply. The deck's mc_mm_switch=1 follows the header's 0 and
    # holds, because ngspice keeps the last .param of a name.
    body = bench_deck("offset", ".param vdd")
    samples = []
    for seed in OFFSET_SEEDS:
        # put the seed ahead of the header's seed=1, because ngspice keeps the first seed option
        text = spice(folder, f"offset_seed{seed}", body, ahead=f".option seed={seed}\n")
        samples.append(model_fit.printed(text, ["offset_mv"])["offset_mv"])
    log("offset samples " + ", ".join(f"{sample:.2f}" for sample in samples) + " mV")
    return samples


def latch_window(folder):
    """Setup and hold of the worst input latch."""
    return model_fit.printed(spice(folder, "latch_timing", bench_deck("latch_timing")), ["setup_ns", "hold_ns"])


def column_run(folder, control, wiring):
    """The bit, its sense enable and wordline fall moved until they follow the wordline rise as in
    the control run."""
    loads = {
        "other_wordline": (wiring["wordline"] + OTHER_WORDLINE_GATES_FF) * 1e-15,
        "other_sae": (wiring["sae"] + OTHER_SAE_GATES_FF) * 1e-15,
        "other_pre_n": (wiring["pre_n"] + OTHER_PRE_N_GATES_FF) * 1e-15,
    }
    window = control["sense_enable_ns"] - control["wordline_ns"]
    fall = control["wordline_fall_ns"]

    # A control path that senses too early still leaves the bit to be measured on a window of its own.
    if window < SHORTEST_WINDOW_NS:
        log(f"the control path senses {window:.3f} ns after the wordline; the bit is timed on "
            f"{SHORTEST_WINDOW_NS} ns instead")
        window, fall = SHORTEST_WINDOW_NS, 0.0
    late, tail = window, 0.0
    for attempt in range(3):
        column = block(folder, "column", {"late": late * 1e-9, "early": late / 2 * 1e-9, "tail": tail * 1e-9,
                                          **loads})
        late += window - column["window1_ns"]
        tail += fall - column["wordline_fall1_ns"]
    log(f"wordline to sense enable {column['window1_ns']:.3f} ns (aim {window:.3f} ns), "
        f"sense enable to wordline fall {column['wordline_fall1_ns']:.3f} ns (aim {fall:.3f} ns)")
    return column


def parameters(control, column, cell, supply_v, offset_mv, window):
    # bitline capacitance from the first slope of the split and the cell current at a full bitline
    slope = model_fit.slope_v_per_ns(column["normal_100_ns"], column["normal_300_ns"])
    capacitance = model_fit.bitline_ff(cell["cell_current_ua"], slope)

    # mean cell currents over the window from wordline to sense enable
    normal_current = model_fit.average_current_ua(capacitance, column["split1_mv"], column["window1_ns"])
    linked_current = model_fit.average_current_ua(capacitance, column["split5_mv"], column["window5_ns"])

    # regeneration from late and early reads of each edge, output delays at the late split
    rise = model_fit.regeneration(column["split1_mv"], column["delay1_ns"], column["split3_mv"],
                                  column["delay3_ns"], supply_v)
    fall = model_fit.regeneration(column["split2_mv"], column["delay2_ns"], column["split4_mv"],
                                  column["delay4_ns"], supply_v)
    regeneration_ns = (rise[1] + fall[1]) / 2

    def output(split_mv, delay_ns):
        return delay_ns - regeneration_ns * math.log(1000 * supply_v / split_mv)

    return {
        "WORDLINE_NS": control["wordline_ns"],
        "SENSE_ENABLE_NS": control["sense_enable_ns"],
        "DEPENDABLE_WORDLINE_NS": control["dependable_wordline_ns"],
        "DEPENDABLE_SENSE_ENABLE_NS": control["dependable_sense_enable_ns"],
        "SUPPLY_V": supply_v,
        "CELL_CURRENT_UA": normal_current,
        "DEPENDABLE_CURRENT_UA": linked_current,
        "BITLINE_FF": capacitance,
        "OFFSET_MV": offset_mv,
        "OUTPUT_RISE_NS": output(column["split1_mv"], column["delay1_ns"]),
        "OUTPUT_FALL_NS": output(column["split2_mv"], column["delay2_ns"]),
        "REGENERATION_NS": regeneration_ns,
        "SETUP_NS": window["setup_ns"],
        "HOLD_NS": window["hold_ns"],
    }


def icarus(folder, values, bench, names):
    log(f"running the model in Icarus ({bench})")
    binary = folder / f"{bench}.vvp"
    overrides = [f"-P{bench}.{name}={value:.6g}" for name, value in values.items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(binary), *overrides,
                                  str(ROOT / "model/purl_pair_model.sv"), str(ROOT / f"benches/{bench}.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.exit(f"model: iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"model: {bench} failed in vvp:\n{run.stdout}{run.stderr}")
    return model_fit.printed(run.stdout, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model" / os.environ.get("SIGNOFF_CORNER", "tt"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    supply_v = float(environment("SIGNOFF_VDD"))

    # block runs on the extracted macro and bit tile, and the model's parameters
    wiring = other_bits_wiring()
    for name, value in wiring.items():
        log(f"drawn wiring of the other bits on {name}: {value:.2f} fF")
    array_contents(folder)
    control = block(folder, "control")
    column = column_run(folder, control, wiring)
    cell = block(folder, "cell")

    # offset at mean plus three sigma, and the latch window, at this corner
    offset_mv = model_fit.three_sigma_bound(offset_samples(folder))
    window = latch_window(folder)
    values = parameters(control, column, cell, supply_v, offset_mv, window)
    for name, value in values.items():
        log(f"{name} = {value:.4g}")
    print(f"offset_mv = {offset_mv:.2f}")
    print(f"setup_ns = {window['setup_ns']:.4f}")
    print(f"hold_ns = {window['hold_ns']:.4f}")
    sys.stdout.flush()

    # addressing and mode check on the model, in place of the comparison
    if "--march" in sys.argv[1:]:
        march = icarus(folder, values, "march_tb", MARCH)
        for name in MARCH:
            print(f"{name} = {march[name]:.0f}")
        return

    # the model, whose split holds even where the transistor read can't be timed
    model = icarus(folder, values, "model_tb", MODEL)
    split_mv = min(model["model.normal_split_mv"], model["model.dependable_split_mv"])
    print(f"split_mv = {split_mv:.2f}")
    print(f"access_ns = {model['model.access_ns']:.4f}")
    print(f"read_errors = {model['model.read_errors']:.0f}")
    print(f"bitline_ff = {values['BITLINE_FF']:.2f}")
    print(f"cell_current_ua = {values['CELL_CURRENT_UA']:.2f}")
    sys.stdout.flush()

    # The macro's read in transistors. A read that can't be timed, in either, leaves access_error_pct
    # unprinted, so its row fails as unmeasured while the model's split is still judged.
    try:
        read = transistor_read(folder)
    except ValueError as problem:
        log(f"the transistor read gave no access time: {problem}")
        return
    print(f"transistor_access_ns = {read['access_ns']:.4f}")
    if model["model.read_errors"] > 0:
        log("the model read wrong or unknown data, so its access time has no meaning here")
        return
    error = model_fit.access_error_pct(model["model.access_ns"], read["access_ns"])
    print(f"access_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
