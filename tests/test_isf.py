import numpy as np
import pytest

from pllmeas.isf import frequency, kick_shifts, ramp_threshold, read_spectrum, rms
from pllmeas.waves import MeasureError

PERIOD = 1.6e-9


def kicked_edges(shifts, spacing=6, warm=12, tail=10, phases=None):
    """Edges of a clean oscillator whose kicks k land at kick_time[k] and move later edges by shifts[k]."""
    count = warm + spacing * len(shifts) + tail
    edges = np.arange(count) * PERIOD + 0.3e-9
    kicks = []
    for index, shift in enumerate(shifts):
        phase = phases[index] if phases is not None else (index + 0.5) / len(shifts)
        cycle = warm + index * spacing
        kick = edges[cycle] + phase * PERIOD
        kicks.append(kick)
        edges[cycle + 1:] += shift
    return edges, np.array(kicks)


def test_shifts_and_phases_come_back():
    shifts = [2e-12, -3e-12, 0.5e-12, -1e-12]
    edges, kicks = kicked_edges(shifts)
    phases, found = kick_shifts(edges, kicks, edges[-1] + PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert phases == pytest.approx([(index + 0.5) / 4 for index in range(4)], abs=1e-3)


def test_shift_sign_is_kept():
    # a kick that makes later edges early must read negative
    edges, kicks = kicked_edges([-4e-12])
    _, found = kick_shifts(edges, kicks, edges[-1] + PERIOD)
    assert found[0] == pytest.approx(-4e-12, rel=1e-6)


def test_kicks_too_close_fail():
    edges, kicks = kicked_edges([1e-12, 1e-12], spacing=2)
    with pytest.raises(MeasureError):
        kick_shifts(edges, kicks, edges[-1] + PERIOD)


def test_frequency_of_clean_edges():
    assert frequency(np.arange(20) * PERIOD) == pytest.approx(1 / PERIOD)
    with pytest.raises(MeasureError):
        frequency([0.0, PERIOD])


def comparator_wave(threshold, cycles=100, period=20e-9, vdd=1.8):
    """A comparator on a 100 mV ramp that decides at each clock edge and holds the decision."""
    time = np.linspace(0, cycles * period, cycles * 40 + 1)
    difference = np.interp(time, [0, time[-1]], [-0.05, 0.05])
    clocks = np.arange(10e-9, time[-1], period)
    decisions = np.interp(clocks, time, difference) > threshold
    index = np.searchsorted(clocks, time, side="right") - 1
    levels = np.where(index >= 0, decisions[np.maximum(index, 0)], False)
    return {"time": time, "q": vdd * levels, "inp": 0.9 + difference / 2, "inn": 0.9 - difference / 2}


@pytest.mark.parametrize("threshold", [-0.012, 0.007])
def test_ramp_threshold_is_found(threshold):
    wave = comparator_wave(threshold)
    # decisions come 1 mV apart, so the midpoint lies within half of that
    assert ramp_threshold(wave, 1.8, 10e-9, 20e-9) == pytest.approx(threshold, abs=0.6e-3)


def test_comparator_that_never_flips_fails():
    wave = comparator_wave(0.2)
    with pytest.raises(MeasureError):
        ramp_threshold(wave, 1.8, 10e-9, 20e-9)


def test_spectrum_reading(tmp_path):
    path = tmp_path / "s.data"
    freq = np.logspace(3, 9, 50)
    path.write_text("\n".join(f"{f:.6e} {2e-9:.6e}" for f in freq) + "\n")
    spectrum = read_spectrum(path)
    assert rms(spectrum) == pytest.approx(2e-9 * np.sqrt(freq[-1] - freq[0]), rel=1e-3)
    path.write_text("1e3 nan\n1e4 1e-9\n1e5 1e-9\n")
    with pytest.raises(MeasureError):
        read_spectrum(path)
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "missing.data")
