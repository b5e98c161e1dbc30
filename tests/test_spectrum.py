import numpy as np
import pytest

from pllmeas.spectrum import (band_power, cancellation_db, density, detrended, fractional_spur_dbc,
                              inband_variance, reference_spur_dbc, tone_amplitude)
from pllmeas.waves import MeasureError

RATE = 50e6


def sine(amplitude, frequency, count=8192):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(count) + 0.3)


def test_ramp_is_removed():
    assert np.allclose(detrended(3.0 + 0.5 * np.arange(100)), 0, atol=1e-9)


def test_non_finite_samples_fail():
    with pytest.raises(MeasureError):
        detrended([1.0, np.nan, 2.0, 3.0, 4.0])


def test_sine_power_lands_in_its_band():
    freqs, power = density(sine(2e-12, 500e3), RATE, 1024)
    assert band_power(freqs, power, 300e3, 700e3) == pytest.approx(2e-24, rel=0.03)
    assert band_power(freqs, power, 1e6, 2e6) < 1e-3 * 2e-24


def test_white_noise_spreads_evenly():
    noise = np.random.default_rng(5).normal(0, 1e-12, 65536)
    variance = inband_variance(noise, RATE, 0.1 * RATE, 0.3 * RATE, 1024)
    assert variance == pytest.approx(0.4e-24, rel=0.05)


def test_band_edges_take_part_of_a_bin():
    freqs = np.arange(0.0, 100.0, 10.0)
    assert band_power(freqs, np.ones_like(freqs), 5.0, 25.0) == pytest.approx(20.0)
    assert band_power(freqs, np.ones_like(freqs), 12.0, 14.0) == pytest.approx(2.0)


def test_band_past_the_last_bin_fails():
    freqs = np.arange(0.0, 100.0, 10.0)
    with pytest.raises(MeasureError):
        band_power(freqs, np.ones_like(freqs), 10.0, 200.0)


def test_segment_longer_than_record_fails():
    with pytest.raises(MeasureError):
        density(np.ones(100), RATE, 1024)


def test_cancellation_takes_the_worst_seed_in_either_order():
    assert cancellation_db(100.0, [1.0, 10.0]) == pytest.approx(10.0)
    assert cancellation_db(100.0, [10.0, 1.0]) == pytest.approx(10.0)


def test_cancellation_without_runs_fails():
    with pytest.raises(MeasureError):
        cancellation_db(100.0, [])
    with pytest.raises(MeasureError):
        cancellation_db(100.0, [0.0])


def test_tone_amplitude():
    assert tone_amplitude(sine(0.3, 123.4e3), RATE, 123.4e3) == pytest.approx(0.3, rel=0.01)


def test_fractional_spur_of_a_known_phase_tone():
    carrier, offset = 650.05e6, 50.02e3
    time_error = sine(0.01, offset, 5000) / (2 * np.pi * carrier)
    assert fractional_spur_dbc(time_error, RATE, carrier, offset, 2e6) == pytest.approx(20 * np.log10(0.005), abs=0.1)


def test_fractional_spur_takes_the_larger_harmonic_in_either_order():
    carrier, offset = 650.05e6, 50.02e3
    first = sine(0.01, offset, 5000) + sine(0.002, 2 * offset, 5000)
    second = sine(0.002, offset, 5000) + sine(0.01, 2 * offset, 5000)
    for phase in (first, second):
        level = fractional_spur_dbc(phase / (2 * np.pi * carrier), RATE, carrier, offset, 2e6)
        assert level == pytest.approx(20 * np.log10(0.005), abs=0.1)


def test_fractional_spur_needs_four_periods():
    with pytest.raises(MeasureError):
        fractional_spur_dbc(np.zeros(1000), RATE, 650e6, 50e3, 2e6)


def reference_sums(deviations, periods=100, points=4000):
    """Fourier sums of a frequency deviation with the given peak at each harmonic, by midpoint rule."""
    duration = periods / RATE
    step = duration / (periods * points)
    t = (np.arange(periods * points) + 0.5) * step
    deviation = sum(peak * np.cos(2 * np.pi * (k + 1) * RATE * t) for k, peak in enumerate(deviations))
    return [np.sum(deviation * step * np.exp(-2j * np.pi * k * RATE * t)) for k in (1, 2, 3)], duration


def test_reference_spur_of_a_known_deviation():
    sums, duration = reference_sums([1e5, 0, 0])
    assert reference_spur_dbc(sums, RATE, duration) == pytest.approx(-60.0, abs=0.05)


def test_reference_spur_takes_the_worst_harmonic_in_either_order():
    for deviations in ([1e5, 4e4, 0], [1e4, 4e5, 0]):
        sums, duration = reference_sums(deviations)
        expected = max(20 * np.log10(peak / ((k + 1) * RATE) / 2) for k, peak in enumerate(deviations) if peak)
        assert reference_spur_dbc(sums, RATE, duration) == pytest.approx(expected, abs=0.05)


def test_reference_spur_needs_whole_periods():
    sums, duration = reference_sums([1e5, 0, 0])
    with pytest.raises(MeasureError):
        reference_spur_dbc(sums, RATE, duration * 1.005)
    with pytest.raises(MeasureError):
        reference_spur_dbc([np.nan, 0, 0], RATE, duration)
