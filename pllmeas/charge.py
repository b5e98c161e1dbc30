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
