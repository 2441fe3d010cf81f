"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import runs as runs_module  # noqa: E402
from measure import waveform  # noqa: E402
from measure.butterfly import load_butterfly  # noqa: E402


def butterfly(folder, output):
    """Butterflies of both modes from one snm run."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    for axis, mode in zip(axes, ("normal", "dependable")):
        sweep, q, _, qb = load_butterfly(Path(folder) / f"{mode}.txt")
        axis.plot(sweep, q, label="V(Q) against its gate")
        axis.plot(qb, sweep, label="V(QB) against its gate, mirrored")
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("V")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plots: {output}")


def read_waves(folder, output):
    """Clock, wordline, sense enable, bitlines and output through the read of a stored 1 at 90 ns."""
    table = waveform.read_table(Path(folder) / "read.txt")
    keep = (table["time"] >= 89.8e-9) & (table["time"] <= 94.0e-9)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for name, label in (("clk_pin", "CLK"), ("xdut.wl0", "WL0"), ("xdut.sae", "SAE"),
                        ("xdut.xbit0_bl_even", "BL"), ("xdut.xbit0_blb_even", "BLB"), ("q0", "Q0")):
        axis.plot(table["time"][keep] * 1e9, waveform.column(table, name)[keep], label=label)
    axis.set_xlabel("ns")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="center right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plots: {output}")


def corners(runs, output):
    """Read access and bitline split against corner, transistors and model."""
    figures = runs_module.corner_figures(runs)
    positions = range(len(runs_module.CORNERS))
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    left.plot(positions, figures["access"], "o-", label="transistors, extracted macro")
    left.plot(positions, figures["model_access"], "s--", label="model")
    left.set_ylabel("access, ns")
    right.plot(positions, figures["split"], "o-", label="transistors, extracted macro")
    right.plot(positions, figures["model_split"], "s--", label="model")
    right.axhline(100, color="grey", linewidth=0.8)
    right.set_ylabel("split at SAE, mV")
    for axis in (left, right):
        axis.set_xticks(list(positions), runs_module.CORNERS, rotation=30, fontsize=8)
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plots: {output}")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m measure.plots SIGNOFF_SPEC_FOLDER OUTPUT_FOLDER")
    runs, output = map(Path, arguments)
    output.mkdir(parents=True, exist_ok=True)
    butterfly(runs / "snm" / "tt_sample_1", output / "butterfly_tt.png")
    read_waves(runs / "read" / "tt", output / "read_tt.png")
    corners(runs, output / "corners.png")


if __name__ == "__main__":
    main(sys.argv[1:])
