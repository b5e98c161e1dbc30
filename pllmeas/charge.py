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
