"""Net charge against q from the detector, pump and DAD bench."""

import numpy as np

from .waves import MeasureError


def read_points(text, tag):
    """(q, charge) pairs from the log lines "TAG q charge", in the order printed."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasureError(f"garbled line: {line!r}")
        try:
            q, charge = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"garbled line: {line!r}") from None
        if not (np.isfinite(q) and np.isfinite(charge)):
            raise MeasureError(f"non-finite value in {line!r}")
        points.append((q, charge))
    return points


def detector_slope(points):
    """Detector charge per unit q from runs at q = -1 and q = +1 with the DAD idle."""
    values = dict(points)
    if len(values) != 2 or set(values) != {-1.0, 1.0}:
        raise MeasureError(f"detector runs at q = -1 and +1 expected, got {sorted(values)}")
    slope = (values[1.0] - values[-1.0]) / 2
    if slope == 0:
        raise MeasureError("detector charge does not change with q")
    return slope


def fit_qsweep(q, charge, slope):
    """Fit charge = offset + linear q + absolute |q| and return the parts.

    gain is the DAD's charge per q over the detector's (1 when they cancel), and
    residual is what the fit leaves at each q.
    """
    q = np.asarray(q, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if q.shape != charge.shape or q.size < 5:
        raise MeasureError("at least five points of q and charge are needed")
    if len(np.unique(q)) != q.size:
        raise MeasureError("repeated q")
    if not (np.any(q < 0) and np.any(q > 0)):
        raise MeasureError("q must reach both signs")
    basis = np.column_stack([np.ones_like(q), q, np.abs(q)])
    (offset, linear, absolute), *_ = np.linalg.lstsq(basis, charge, rcond=None)
    residual = charge - basis @ np.array([offset, linear, absolute])
    return {
        "offset": float(offset),
        "linear": float(linear),
        "absolute": float(absolute),
        "gain": float(1 - linear / slope),
        "residual": residual,
    }
