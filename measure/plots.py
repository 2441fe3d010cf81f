"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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
    """Clock, wordline, sense enable, bitlines and output through the read of a stored 1 at 410 ns."""
    table = waveform.read_table(Path(folder) / "read.txt")
    keep = (table["time"] >= 409.8e-9) & (table["time"] <= 412.3e-9)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for name, label in (("clk_pin", "CLK"), ("xdut.wl0", "WL0"), ("xdut.sae", "SAE"),
                        ("xdut.xbit0.bl_even", "BL"), ("xdut.xbit0.blb_even", "BLB"), ("q0", "Q0")):
        axis.plot(table["time"][keep] * 1e9, waveform.column(table, name)[keep], label=label)
    axis.set_xlabel("ns")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="center right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plots: {output}")


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m measure.plots SNM_RUN_FOLDER READ_RUN_FOLDER OUTPUT_FOLDER")
    snm, read, output = map(Path, arguments)
    output.mkdir(parents=True, exist_ok=True)
    butterfly(snm, output / "butterfly_tt.png")
    read_waves(read, output / "read_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
