from pathlib import Path

import numpy as np
import pytest

from pllmeas.outbuf import buffer_figures, supply_power
from pllmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def write_run(path, duty=0.47, ring=800e6, current=-0.4e-3, cycles=40, points=400):
    """A wrdata file as the bench writes it: out, supply current, ringp, ringn."""
    time = np.linspace(0, cycles / ring, cycles * points + 1)
    phase = (time * ring) % 1.0
    out = np.where(phase < duty, 1.8, 0.0)
    ringp = 0.6 + 0.5 * np.sin(2 * np.pi * phase)
    ringn = 0.6 - 0.5 * np.sin(2 * np.pi * phase)
    supply = np.full_like(time, current)
    np.savetxt(path, np.column_stack([time, out, time, supply, time, ringp, time, ringn]))
    return path


def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -0.5e-3)
    assert supply_power(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(0.9e-3, rel=1e-6)


def test_power_averages_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, -1e-3, 0.0)
    assert supply_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(0.9e-3, rel=1e-3)


def test_power_from_a_sinking_supply_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, 0.5e-3), 1.8, 1e-9, 9e-9)


def test_power_window_outside_waveform_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, -0.5e-3), 1.8, 1e-9, 12e-9)


def test_known_duty_frequency_and_power(tmp_path):
    path = write_run(tmp_path / "run.txt", duty=0.47)
    duty, ring, power = buffer_figures(path, 1.8, 10e-9, 800e6)
    assert duty == pytest.approx(0.47, abs=0.002)
    assert ring == pytest.approx(800e6, rel=1e-3)
    assert power == pytest.approx(0.72e-3, rel=1e-3)


def test_swapped_edges_give_the_complement(tmp_path):
    path = write_run(tmp_path / "run.txt", duty=0.53)
    duty, _, _ = buffer_figures(path, 1.8, 10e-9, 800e6)
    assert duty == pytest.approx(0.53, abs=0.002)
    assert abs(duty - 0.47) > 0.05


def test_ring_off_target_raises(tmp_path):
    path = write_run(tmp_path / "run.txt", ring=760e6)
    with pytest.raises(MeasureError):
        buffer_figures(path, 1.8, 10e-9, 800e6)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        buffer_figures(tmp_path / "outbuf_800.txt", 1.8, 10e-9, 800e6)


def test_garbled_file_raises():
    with pytest.raises(MeasureError):
        buffer_figures(CASES / "outbuf_garbled.txt", 1.8, 0.0, 800e6)


def test_wrong_column_count_raises(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.zeros((10, 6)))
    with pytest.raises(MeasureError):
        buffer_figures(path, 1.8, 0.0, 800e6)
