"""Edge shifts from charge kicks, noise spectra and comparator thresholds."""

import math

import numpy as np

from .waves import MeasureError, load_table

SKIP_AFTER = 2
SKIP_BEFORE = 3


def frequency(edges):
    """Frequency from a straight-line fit of edge times against their count."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("fewer than three edges for a frequency")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / slope


def kick_shifts(edges, kicks, end):
    """Phase of each kick within its cycle and the time shift it left on later edges.

    Edges are rising zero crossings. Around each kick a line of common slope is fitted to the
    settled edges before and after it, with a step between the two groups; the step is the
    shift (positive: later edges). The edges just after a kick are skipped while the amplitude
    recovers, and no edge at or after end is used.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be given and rising")
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        last = int(np.searchsorted(edges, kick)) - 1
        following = kicks[number + 1] if number + 1 < kicks.size else end
        before = np.arange(max(last - SKIP_BEFORE, 0), last + 1)
        after = np.arange(last + 1 + SKIP_AFTER, edges.size)
        after = after[edges[after] < following]
        if last < 1 or before.size < 2 or after.size < 2:
            raise MeasureError(f"kick {number} at {kick:.4e} s has too few settled edges around it")
        if number > 0 and edges[before[0]] < kicks[number - 1]:
            raise MeasureError(f"kick {number} follows the previous one too closely")
        count = np.concatenate([before, after]).astype(float)
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(count.size), count, step])
        times = edges[np.concatenate([before, after])]
        (_, period, shift), *_ = np.linalg.lstsq(design, times, rcond=None)
        phases.append(((kick - edges[last]) / period) % 1.0)
        shifts.append(shift)
    return np.array(phases), np.array(shifts)


def read_spectrum(path):
    """Frequency and noise density (per root hertz) from a wrdata file of onoise_spectrum."""
    data = load_table(path, "spectrum")
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise MeasureError(f"{path}: need rows of frequency and density")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: density not finite and positive, or frequency not rising")
    return data


def rms(spectrum):
    """Integral of a density given per root hertz over its whole sweep."""
    freq, density = spectrum[:, 0], spectrum[:, 1]
    return math.sqrt(float(np.trapezoid(density**2, freq)))


def ramp_threshold(wave, vdd, first_clock, period):
    """Input difference at which a clocked comparator's decision first goes high on a rising ramp.

    The decision taken at each clock edge is read half a period later, and the threshold lies
    midway between the differences at the last low and the first high decision.
    """
    time = wave["time"]
    clocks = np.arange(first_clock, time[-1] - period / 2, period)
    if clocks.size < 4:
        raise MeasureError("fewer than four comparator decisions")
    decisions = np.interp(clocks + period / 2, time, wave["q"]) > vdd / 2
    difference = np.interp(clocks, time, wave["inp"] - wave["inn"])
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if flips.size != 1 or decisions[0] or not decisions[-1]:
        raise MeasureError(f"decisions flip {flips.size} times over the ramp, not once from low to high")
    index = flips[0]
    return 0.5 * (difference[index] + difference[index + 1])
