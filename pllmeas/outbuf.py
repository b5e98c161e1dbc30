"""Duty cycle and supply power of the output buffer."""

import numpy as np

from .waves import MeasureError, crossings, duty_cycle, frequency, read_wrdata

COLUMNS = ["out", "supply_current", "ringp", "ringn"]


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop.

    ngspice counts a source's current into its positive node, so a supply that
    delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty power window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window runs outside the waveform")
    grid = np.linspace(start, stop, 20001)
    drawn = -vdd * np.interp(grid, time, current)
    power = float(np.mean((drawn[1:] + drawn[:-1]) / 2))
    if power <= 0:
        raise MeasureError(f"supply delivers no power ({power:g} W)")
    return power


def buffer_figures(path, vdd, settle, target, tolerance=0.02):
    """Output duty cycle (0..1), ring frequency (Hz) and buffer power (W) of one run.

    The ring must run within tolerance of the target frequency, because a
    search that missed its band would otherwise pass unnoticed.
    """
    waves = read_wrdata(path, COLUMNS)
    time, out = waves["time"], waves["out"]

    ring_frequency = frequency(time, waves["ringp"] - waves["ringn"], 0.0, settle)
    if abs(ring_frequency / target - 1) > tolerance:
        raise MeasureError(f"{path}: ring at {ring_frequency / 1e6:.1f} MHz, not {target / 1e6:.1f} MHz")

    duty = duty_cycle(time, out, vdd / 2, settle)

    edges = crossings(time, out, vdd / 2)
    edges = edges[edges >= settle]
    power = supply_power(time, waves["supply_current"], vdd, edges[0], edges[-1])
    return duty, ring_frequency, power
