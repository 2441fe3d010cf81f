"""Supply at which read SNM reaches zero"""

import os
import re
import sys
from pathlib import Path

from measure.butterfly import largest_squares, load_butterfly

MODES = ("normal", "dependable")


def snm_against_supply(folder, mode):
    """Return (supply, SNM) pairs of one mode, highest supply first."""
    pattern = re.compile(rf"{mode}_(\d+)\.txt")
    paths = [path for path in Path(folder).iterdir() if pattern.fullmatch(path.name)]
    if len(paths) < 3:
        raise ValueError(f"{folder}: {len(paths)} {mode} butterflies, at least 3 needed")
    points = []
    for path in paths:
        curves = load_butterfly(path)

        # Take the supply from the sweep, which always ends at the supply
        points.append((float(curves[0][-1]), largest_squares(*curves).smaller))
    points.sort(reverse=True)
    return points


def zero_crossing(points):
    """Return the supply at which SNM falls to zero, or None if it does not in the range."""
    for index in range(1, len(points)):
        supply, snm = points[index]
        if snm > 0:
            continue
        above, snm_above = points[index - 1]

        # Extrapolate the last two margins to zero, bounded by the first empty point
        if index >= 2 and points[index - 2][1] > snm_above:
            top, snm_top = points[index - 2]
            slope = (snm_top - snm_above) / (top - above)
            return max(above - snm_above / slope, supply)

        # Without a falling pair above it, take the last supply that still holds a margin
        return above
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vmin_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Find each mode's crossing before printing any figure
    figures = {}
    for mode in MODES:
        try:
            points = snm_against_supply(folder, mode)
        except (OSError, ValueError) as error:
            print(f"vmin_post: {error}", file=sys.stderr)
            return 1
        if points[0][1] <= 0:
            print(f"vmin_post: {mode} SNM is already zero at {points[0][0]:.3f} V", file=sys.stderr)
            return 1
        crossing = zero_crossing(points)
        if crossing is None:
            print(f"vmin_post: {mode} SNM stays above zero down to {points[-1][0]:.3f} V",
                  file=sys.stderr)
            return 1
        print(f"vmin_post: {mode} SNM reaches zero at {crossing:.3f} V", file=sys.stderr)
        figures[mode] = crossing

    for mode in MODES:
        print(f"{mode}_v = {figures[mode]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
