"""Energy bench: the power bench with each block of the extracted macro on its own supply"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import energy  # noqa: E402

ROOT = Path.cwd()
START_S, STOP_S = 50e-9, 250e-9
WORDLINES = [f"wl{row}" for row in range(16)]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def log(message):
    print(f"energy: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"energy: {name} is not set; run this bench through signoff")
    return value


def deck(netlist, blocks):
    """The power bench's stimuli and fixture on the split netlist, every node kept in a raw file."""
    lines = (ROOT / "benches/power.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() not in (".end", ".control", ".endc")
            and not line.lower().startswith(("save", "tran", "meas", "let", "print", "*"))]
    return "\n".join([
        "purl-pair energy by block",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {netlist}",
        *body,
        ".control",
        "set filetype=binary",
        # keep every node: the wiring table reads the rise of each extracted net
        "save all",
        # same largest step as the power bench, so that both runs take the same points
        "tran 0.1n 250n",
        "write energy.raw",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/energy")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    supply_v = float(environment("SIGNOFF_VDD"))

    # give each block its own supply source
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    split, blocks = energy.split_supply(text)
    (folder / "split.spice").write_text(split)
    _, capacitors = energy.parse(text)
    log(f"{len(blocks)} block supplies, {len(capacitors)} extracted capacitors")

    # run the power bench's cycles
    (folder / "energy.sp").write_text(deck("split.spice", blocks))
    log("simulating the power bench's cycles")
    run = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "energy.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"energy: ngspice failed (exit {run.returncode}), see {folder / 'energy.log'}")
    vectors = energy.read_raw(folder / "energy.raw")
    time = vectors["time"]
    span_s = STOP_S - START_S

    # power of the macro and of each block
    total = -energy.average(time, energy.current_vector(vectors, "vmacro"), START_S, STOP_S) * supply_v
    print(f"macro_uw = {total * 1e6:.2f}")
    currents = {}
    for block in blocks:
        name = energy.supply_name(block)[4:]
        currents[block] = energy.block_current(vectors, "vdd_macro", block)
        power = energy.average(time, currents[block], START_S, STOP_S) * supply_v
        print(f"{name}_uw = {power * 1e6:.2f}")

    # wiring charged in each net group
    fixture = (ROOT / "benches/macro_fixture.spice").read_text()
    instance = fixture[fixture.index("xdut "):].split("\n\n")[0]
    outside = energy.ports(text, instance)
    groups, missing = energy.wiring_table(vectors, capacitors, supply_v, START_S, STOP_S, outside)
    if missing:
        log(f"{len(missing)} nets with capacitance have no saved voltage: {' '.join(missing[:8])}")
    for group, joules in sorted(groups.items(), key=lambda item: -item[1]):
        name = group.lower().replace(" and ", "_").replace(" ", "_")
        print(f"wiring_{name}_uw = {joules / span_s * 1e6:.2f}")
    print(f"wiring_uw = {sum(groups.values()) / span_s * 1e6:.2f}")

    # precharge current while a wordline is raised
    if "precharge" in currents:
        overlap = energy.overlap_energy(vectors, currents["precharge"], supply_v, START_S, STOP_S,
                                        WORDLINES, "pre_n", 0.75 * supply_v)
        print(f"precharge_overlap_uw = {overlap / span_s * 1e6:.2f}")


if __name__ == "__main__":
    main()
