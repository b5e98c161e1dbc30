"""Waveform files and edge timing."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def load_table(path, what):
    """The numbers of a text table as a two-dimensional array; what names the file in errors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable {what} ({error})") from None


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of arrays.

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns. The names are given in the order of the wrdata command.
    """
    data = load_table(path, "waveform")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: empty or non-finite waveform")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if rising:
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[hits], value[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, settle=0.0):
    """Mean frequency from rising edges after settle seconds."""
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {settle:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, settle=0.0):
    """Mean high time over mean period, from whole cycles after settle seconds."""
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    rise = rise[rise >= settle]
    if rise.size < 3:
        raise MeasureError(f"only {rise.size} rising edges after {settle:g} s")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def print_figure(name, value, unit_scale=1.0):
    """Print one figure as 'name = number', refusing a value that is not finite."""
    value = float(value) * unit_scale
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
