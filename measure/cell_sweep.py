"""Sweep of the cell ratio and the link width on the snm and vmin benches"""

import csv
import pathlib
import re
import shutil
import subprocess
import sys

ACCESS_WIDTH = 0.42
PULLDOWN_WIDTHS = (0.55, 0.84)
LINK_WIDTHS = (0.9, 1.8, 2.7)
SNM_SAMPLES = 30
VMIN_SAMPLES = 10
DEVICES = {"XM2": "pulldown", "XM4": "pulldown", "XM7": "link"}


def resized(netlist, widths):
    """The bitcell netlist with its pulldown and link widths replaced."""
    lines = []
    changed = set()
    for line in netlist.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in DEVICES:
            line, count = re.subn(r"\bW=[0-9.]+", f"W={widths[DEVICES[name]]}", line)
            if count != 1:
                raise ValueError(f"{name} has {count} widths")
            changed.add(name)
        lines.append(line)
    if changed != set(DEVICES):
        raise ValueError(f"the bitcell netlist lacks {sorted(set(DEVICES) - changed)}")
    return "\n".join(lines) + "\n"


def configuration(text, name, folder):
    """The project's configuration with the sweep's netlists and no planted faults."""
    text = text.replace('schematic = "build/xschem/{cell}.spice"', f'schematic = "{folder}/{{cell}}.spice"')
    if folder not in text:
        raise ValueError("the configuration names no schematic folder to replace")
    text = re.sub(r"\n\[\[fault\]\]\n(?:[a-z]+ = .*\n?)+", "\n", text)
    return f'name = "{name}"\n' + text


def worst(values_csv, row, take):
    with open(values_csv) as stream:
        values = [float(entry["value"]) for entry in csv.DictReader(stream) if entry["row"] == row]
    if not values:
        raise ValueError(f"{values_csv} has no value of {row}")
    return take(values)


def simulate(config, name, bench, corner, samples):
    print(f"sweep: {name} {bench} at {corner}, {samples} samples", flush=True)
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name} {bench} {corner} failed:\n{result.stdout}{result.stderr}")
    return pathlib.Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / "values.csv"


def point(pulldown, link):
    name = f"sweep_pd{pulldown}_link{link}".replace(".", "p")
    folder = pathlib.Path("build/sweep") / name
    folder.mkdir(parents=True, exist_ok=True)
    for netlist in pathlib.Path("build/xschem").glob("*.spice"):
        shutil.copy(netlist, folder)
    bitcell = folder / "bitcell7t.spice"
    bitcell.write_text(resized(bitcell.read_text(), {"pulldown": pulldown, "link": link}))
    config = folder.with_suffix(".toml")
    config.write_text(configuration(pathlib.Path("signoff/purl_pair.toml").read_text(), name, str(folder)))

    figures = {"cell_ratio": pulldown / ACCESS_WIDTH, "link_ratio": link / pulldown}
    for corner in ("ss_cold", "sf_hot"):
        values = simulate(config, name, "snm", corner, SNM_SAMPLES)
        figures[f"normal_{corner}"] = worst(values, f"read_snm_normal_{corner}", min)
        figures[f"dependable_{corner}"] = worst(values, f"read_snm_dependable_{corner}", min)
        figures[f"gain_{corner}"] = figures[f"dependable_{corner}"] / figures[f"normal_{corner}"]
    values = simulate(config, name, "vmin", "ss_cold", VMIN_SAMPLES)
    figures["vmin_normal"] = worst(values, "vmin_normal", max)
    figures["vmin_dependable"] = worst(values, "vmin_dependable", max)
    figures["vmin_gain"] = figures["vmin_normal"] - figures["vmin_dependable"]
    return figures


def main():
    columns = ["pulldown_um", "link_um", "cell_ratio", "link_ratio", "normal_ss_cold", "dependable_ss_cold", "gain_ss_cold",
               "normal_sf_hot", "dependable_sf_hot", "gain_sf_hot", "vmin_normal", "vmin_dependable", "vmin_gain"]
    rows = []
    for pulldown in PULLDOWN_WIDTHS:
        for link in LINK_WIDTHS:
            rows.append({"pulldown_um": pulldown, "link_um": link} | point(pulldown, link))
    output = pathlib.Path("build/sweep/cell_sweep.csv")
    with open(output, "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)
    print(" ".join(columns))
    for row in rows:
        print(" ".join(f"{row[column]:.3f}" for column in columns))
    print(f"sweep: table in {output}")


if __name__ == "__main__":
    sys.exit(main())
