"""Charge delivered in fixed time slots."""

import numpy as np

from .waves import MeasureError


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, interpolating the ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not stop > start:
        raise MeasureError(f"empty interval {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:g} to {stop:g} lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def slot_charges(time, current, period, first, count):
    """Charge in each of count consecutive slots of length period, from slot index first."""
    if count < 1 or period <= 0:
        raise MeasureError("no slots asked for")
    return np.array([integral(time, current, (first + k) * period, (first + k + 1) * period)
                     for k in range(count)])


def window_charges(time, current, starts, length):
    """Charge in each interval [start, start + length]."""
    if length <= 0 or len(starts) < 1:
        raise MeasureError("no intervals asked for")
    return np.array([integral(time, current, start, start + length) for start in starts])


def line_fit(codes, charges):
    """Least-squares intercept and slope of charge against code."""
    codes = np.asarray(codes, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if codes.shape != charges.shape or np.unique(codes).size < 2:
        raise MeasureError("a line needs two distinct codes and one charge each")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("non-finite charge")
    slope, intercept = np.polyfit(codes, charges, 1)
    return float(intercept), float(slope)


def pair_mismatch_pct(gains):
    """Largest gain difference of arrays 1 and 4 and of arrays 2 and 3, in % of their mean."""
    if len(gains) != 4:
        raise MeasureError(f"{len(gains)} array gains, expected 4")
    g1, g2, g3, g4 = (float(g) for g in gains)
    worst = 0.0
    for a, b in ((g1, g4), (g2, g3)):
        mean = 0.5 * (a + b)
        if not np.isfinite(mean) or mean == 0:
            raise MeasureError("array gain is zero or not finite")
        worst = max(worst, abs(a - b) / abs(mean))
    return 100 * worst


def ladder_bits(levels, arrays=4, bits=6):
    """Bit currents from a ladder of operating points that turns the bits on one at a time.

    levels[0] has every bit off. Then each array in turn has its bits turned on one at a time,
    least significant first, while the other arrays are off. Returns one row of bit currents
    for each array.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (arrays * bits + 1,):
        raise MeasureError(f"{levels.size} ladder levels, expected {arrays * bits + 1}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("non-finite ladder level")
    counts = levels[1:].reshape(arrays, bits)
    return np.diff(np.column_stack([np.full(arrays, levels[0]), counts]), axis=1)


def code_values(bit_values):
    """Value of every code of a binary-weighted array as the sum of its bits."""
    bit_values = np.asarray(bit_values, dtype=float)
    if bit_values.ndim != 1 or bit_values.size < 1:
        raise MeasureError("no bit values")
    codes = np.arange(2 ** bit_values.size)
    return ((codes[:, None] >> np.arange(bit_values.size)) & 1) @ bit_values


def switching_slopes(code_sets, residuals, slots, total, pairs=((0, 3), (1, 2))):
    """Switching charge per code of each array from window residuals.

    code_sets holds one row of array codes per window, residuals each window's charge less its
    current times the window, and slots each window's slot index. Windows whose codes add up to
    total carry no net charge, and a least-squares fit over them with a constant and a linear
    drift gives the difference between the two arrays of each pair. The other windows give the
    mean slope. Returns the slopes, the drift per slot and the rms of what the fit leaves.
    """
    code_sets = np.asarray(code_sets, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    slots = np.asarray(slots, dtype=float)
    if code_sets.ndim != 2 or code_sets.shape[0] != residuals.size or slots.shape != residuals.shape:
        raise MeasureError("code sets, residuals and slots differ in length")
    if not np.all(np.isfinite(residuals)):
        raise MeasureError("non-finite window charge")
    net = code_sets.sum(axis=1) - total
    balanced = net == 0
    spread = np.column_stack([code_sets[:, first] - code_sets[:, second] for first, second in pairs])
    design = np.column_stack([np.ones(residuals.size), slots, spread])
    count = design.shape[1]
    if (balanced.sum() <= count or np.linalg.matrix_rank(design[balanced]) < count
            or not np.any(~balanced)):
        raise MeasureError("the windows cannot separate the arrays of each pair")
    solution, _, _, _ = np.linalg.lstsq(design[balanced], residuals[balanced], rcond=None)
    left = residuals[balanced] - design[balanced] @ solution
    offsets = np.zeros(code_sets.shape[1])
    for (first, second), half in zip(pairs, solution[2:]):
        offsets[first] += half
        offsets[second] -= half
    rest = residuals[~balanced] - design[~balanced] @ solution
    mean = float(np.sum(net[~balanced] * rest) / np.sum(net[~balanced] ** 2))
    return mean + offsets, float(solution[1]), float(np.sqrt(np.mean(left ** 2)))
