"""Butterfly largest squares"""

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Largest rise allowed in a falling transfer curve, as a fraction of its input span
RISE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Squares:
    upper: float
    lower: float

    @property
    def smaller(self):
        return min(self.upper, self.lower)


def _transfer_curve(name, inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1:
        raise ValueError(f"{name}: input and output must be one-dimensional")
    if inputs.size != outputs.size:
        raise ValueError(f"{name}: {inputs.size} inputs against {outputs.size} outputs")
    if inputs.size < 3:
        raise ValueError(f"{name}: {inputs.size} points, at least 3 needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError(f"{name}: values that are not finite")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError(f"{name}: input does not rise steadily")

    # Check that the curve falls, then clip solver noise off its small rises
    span = inputs[-1] - inputs[0]
    if outputs[-1] >= outputs[0]:
        raise ValueError(f"{name}: output does not fall")
    rise = np.max(outputs - np.minimum.accumulate(outputs))
    if rise > RISE_TOLERANCE * span:
        raise ValueError(f"{name}: output rises by {rise:.4g} V")
    return inputs, np.minimum.accumulate(outputs)


def largest_squares(input1, output1, input2, output2):
    """Return the largest square of each butterfly lobe, in volts.

    Curve 1 is V(Q) against the gate of its inverter and is drawn as (x, y) = (input, output).
    Curve 2 is V(QB) against the gate of the other inverter and is mirrored, (x, y) = (output,
    input). The upper lobe holds Q high, the lower lobe holds Q low. A missing lobe gives 0.
    """
    input1, output1 = _transfer_curve("curve 1", input1, output1)
    input2, output2 = _transfer_curve("curve 2", input2, output2)

    # Rotate by 45 degrees so that each square's diagonal is vertical
    across1 = (input1 - output1) / np.sqrt(2)
    along1 = (input1 + output1) / np.sqrt(2)
    across2 = (output2 - input2)[::-1] / np.sqrt(2)
    along2 = (output2 + input2)[::-1] / np.sqrt(2)

    # Compare the curves on every breakpoint of either within their overlap
    start = max(across1[0], across2[0])
    stop = min(across1[-1], across2[-1])
    if stop <= start:
        raise ValueError("the curves do not overlap")
    grid = np.union1d(across1, across2)
    grid = grid[(grid >= start) & (grid <= stop)]
    gap = np.interp(grid, across1, along1) - np.interp(grid, across2, along2)

    # Split between the lobes where the smaller is largest, then where both are
    upper = np.maximum.accumulate(gap)
    lower = np.maximum.accumulate((-gap)[::-1])[::-1]
    smaller = np.minimum(upper, lower)
    candidates = np.flatnonzero(smaller == smaller.max())
    best = candidates[np.argmax(upper[candidates] + lower[candidates])]
    return Squares(upper=float(max(upper[best], 0.0) / np.sqrt(2)),
                   lower=float(max(lower[best], 0.0) / np.sqrt(2)))


def load_butterfly(path):
    """Read a wrdata file of sweep, V(Q), sweep, V(QB) columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 3:
        raise ValueError(f"{path}: expected 4 columns and 3 or more rows, got {table.shape}")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two sweeps differ")
    return table[:, 0], table[:, 1], table[:, 0], table[:, 3]
