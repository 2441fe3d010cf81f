"""Read SNM from the snm bench's butterflies"""

import os
import sys
from pathlib import Path

from measure.butterfly import largest_squares, load_butterfly

MODES = ("normal", "dependable")


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Measure each mode's butterfly
    figures = {}
    for mode in MODES:
        path = Path(run) / f"{mode}.txt"
        try:
            squares = largest_squares(*load_butterfly(path))
        except (OSError, ValueError) as error:
            print(f"snm_post: {error}", file=sys.stderr)
            return 1
        print(f"snm_post: {mode} lobes {squares.upper * 1e3:.1f} and {squares.lower * 1e3:.1f} mV",
              file=sys.stderr)
        figures[mode] = squares.smaller

    for mode in MODES:
        print(f"{mode}_mv = {figures[mode] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
