from pathlib import Path

import numpy as np
import pytest

from pllmeas.vco import (
    BANDS,
    COLUMNS,
    TuningTable,
    feed_jitter,
    loop_rejection,
    read_cases,
    read_feed_point,
    read_tuning,
    ring_runs,
    start_time,
    window_frequency,
)
from pllmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
VCTRL = np.linspace(0.55, 1.25, 7)


def exponential_table(bottom=370e6, step=1.2, k=0.4):
    """Band b runs bottom * step**b * exp(k (v - 0.55)), so Kvco/f is exactly k."""
    bands = np.arange(BANDS)[:, None]
    return bottom * step**bands * np.exp(k * (VCTRL - 0.55))


def write_table(path, freq, header=" ".join(COLUMNS)):
    lines = [header]
    for band in range(BANDS):
        for index, vctrl in enumerate(VCTRL):
            lines.append(f"{band} {vctrl:.4f} {freq[band, index]:.6e} -0.01 1.2 1.15 -7e-4")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_table_figures(tmp_path):
    freq = exponential_table()
    table = read_tuning(write_table(tmp_path / "t.txt", freq))
    assert table.fmin() == pytest.approx(370e6, rel=1e-5)
    assert table.fmax() == pytest.approx(370e6 * 1.2**7 * np.exp(0.4 * 0.7), rel=1e-5)
    # every band tunes by exp(0.28) = 1.323, so each overlap is 1.323 / 1.2 - 1
    assert table.overlap_min() == pytest.approx(np.exp(0.28) / 1.2 - 1, rel=1e-4)
    assert np.allclose(table.gain_ratio(), 0.4, rtol=2e-3)
    assert np.allclose(table.vmax, 1.2) and np.allclose(table.supply, 7e-4)


def test_factor_two_error_is_seen(tmp_path):
    freq = exponential_table()
    doubled = freq.copy()
    doubled[0] *= 2
    doubled[7] *= 2
    good = read_tuning(write_table(tmp_path / "a.txt", freq))
    bad = read_tuning(write_table(tmp_path / "b.txt", doubled))
    assert bad.fmin() == pytest.approx(2 * good.fmin(), rel=1e-5)
    assert bad.fmax() == pytest.approx(2 * good.fmax(), rel=1e-5)
    # band 7 doubled leaves a gap below it
    assert bad.overlap_min() == pytest.approx(np.exp(0.28) / 2.4 - 1, rel=1e-4)
    faster = TuningTable(VCTRL, freq * np.exp(0.4 * VCTRL), freq, freq, freq)
    assert np.allclose(faster.gain_ratio(), 0.8, rtol=5e-3)


def test_overlap_uses_top_of_lower_band_and_bottom_of_upper():
    freq = exponential_table(step=1.1)
    freq[3, -1] = freq[4, 0] * 1.02
    table = TuningTable(VCTRL, freq, freq, freq, freq)
    assert table.overlap_min() == pytest.approx(0.02, rel=1e-6)
    assert np.argmin(table.overlaps()) == 3


@pytest.mark.parametrize("low, high", [(1, 5), (5, 1)])
def test_worst_overlap_picked_in_both_orders(low, high):
    freq = exponential_table(step=1.1)
    freq[low, -1] = freq[low + 1, 0] * 1.03
    freq[high, -1] = freq[high + 1, 0] * 1.06
    table = TuningTable(VCTRL, freq, freq, freq, freq)
    assert table.overlap_min() == pytest.approx(0.03, rel=1e-6)
    assert np.argmin(table.overlaps()) == low


def test_gap_gives_negative_overlap():
    freq = exponential_table(step=1.5)
    table = TuningTable(VCTRL, freq, freq, freq, freq)
    assert table.overlap_min() == pytest.approx(np.exp(0.28) / 1.5 - 1, rel=1e-4)
    assert table.overlap_min() < 0


def test_recorded_typical_run():
    table = read_tuning(CASES / "vco_tuning_tt.txt")
    assert table.freq.shape == (8, 7)
    assert np.all(np.diff(table.freq, axis=0) > 0)
    assert np.all(np.diff(table.freq, axis=1) > 0)
    assert table.fmin() == pytest.approx(307.02e6, rel=1e-4)
    assert table.fmax() == pytest.approx(1207.85e6, rel=1e-4)
    assert table.overlap_min() == pytest.approx(0.19482, rel=1e-3)
    assert np.argmin(table.overlaps()) == 6


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_tuning(tmp_path / "none.txt")


def test_garbled_row_raises(tmp_path):
    path = write_table(tmp_path / "t.txt", exponential_table())
    text = path.read_text().replace("1 0.5500", "1 0.55x0", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_tuning(path)


def test_missing_point_raises(tmp_path):
    path = write_table(tmp_path / "t.txt", exponential_table())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        read_tuning(path)


def test_missing_band_raises(tmp_path):
    path = write_table(tmp_path / "t.txt", exponential_table())
    lines = [line for line in path.read_text().splitlines() if not line.startswith("7 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_tuning(path)


def test_failed_measurement_raises(tmp_path):
    freq = exponential_table()
    freq[2, 3] = -1
    with pytest.raises(MeasureError):
        read_tuning(write_table(tmp_path / "t.txt", freq))


def test_wrong_header_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_tuning(write_table(tmp_path / "t.txt", exponential_table(), header="band vctrl freq"))


def test_local_gain_follows_each_point():
    # Kvco/f = 2 a v for f = exp(a v^2), so it doubles from 0.6 V to 1.2 V
    vctrl = np.linspace(0.6, 1.2, 7)
    freq = np.tile(5e8 * np.exp(0.5 * vctrl**2), (BANDS, 1))
    table = TuningTable(vctrl, freq, freq, freq, freq)
    local = table.local_gain_ratios()
    assert local.shape == (BANDS, 5)
    assert np.allclose(local[0], vctrl[1:-1], rtol=1e-2)
    assert np.allclose(table.gain_ratio(), 0.9, rtol=1e-2)


def test_local_gain_sign_of_a_falling_band():
    freq = exponential_table()
    freq[3] = freq[3, ::-1].copy()
    table = TuningTable(VCTRL, freq, freq, freq, freq)
    assert np.allclose(table.local_gain_ratios()[3], -0.4, rtol=2e-3)
    assert np.allclose(table.local_gain_ratios()[2], 0.4, rtol=2e-3)


def test_local_gain_on_the_bench_grid():
    # f = 1 + v + v^2 (in hundreds of MHz) has Kvco/f = (1 + 2v) / f, and the uneven
    # three-point slope is exact for a parabola
    vctrl = np.array([0.55, 0.6667, 0.9, 1.1333, 1.25])
    freq = np.tile(1e8 * (1 + vctrl + vctrl**2), (BANDS, 1))
    table = TuningTable(vctrl, freq, freq, freq, freq)
    inner = vctrl[1:-1]
    assert np.allclose(table.local_gain_ratios()[5], (1 + 2 * inner) / (1 + inner + inner**2), rtol=1e-9)
    assert np.allclose(table.gain_ratio(), 2.8 / 2.71, rtol=1e-9)
    # an exponential band keeps its Kvco/f on the uneven grid as well
    exponential = np.tile(4e8 * np.exp(0.55 * vctrl), (BANDS, 1))
    table = TuningTable(vctrl, exponential, freq, freq, freq)
    assert np.allclose(table.local_gain_ratios(), 0.55, rtol=3e-3)


def test_even_grid_has_no_middle_point():
    vctrl = np.linspace(0.55, 1.25, 6)
    freq = np.tile(5e8 * np.exp(0.4 * vctrl), (BANDS, 1))
    table = TuningTable(vctrl, freq, freq, freq, freq)
    assert table.local_gain_ratios().shape == (BANDS, 4)
    with pytest.raises(MeasureError):
        table.gain_ratio()


# start-up


def ring_wave(start=500e-9, stop=800e-9, freq=600e6, rise=20e-9, step=20e-12):
    """Ring outputs that are quiet until start, then grow within rise to 1.2 V at freq."""
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    envelope = np.clip((time - start) / rise, 0, 1)
    phase = np.sin(2 * np.pi * freq * time)
    outp = 0.6 + 0.6 * envelope * phase
    outn = 0.6 - 0.6 * envelope * phase
    return time, outp, outn


def test_known_start_and_frequency():
    time, outp, outn = ring_wave()
    assert ring_runs(time, outp, outn, 0, 800e-9, 1.8)
    assert not ring_runs(time, outp, outn, 0, 400e-9, 1.8)
    # the difference reaches 0.45 V once the envelope passes 0.375 of full
    started = start_time(time, outp, outn, 1.8, 800e-9)
    assert 500e-9 + 0.375 * 20e-9 < started < 500e-9 + 0.375 * 20e-9 + 1 / 600e6
    assert window_frequency(time, outp, outn, 700e-9, 800e-9) == pytest.approx(600e6, rel=1e-4)


def test_swapped_outputs_still_run():
    time, outp, outn = ring_wave()
    assert ring_runs(time, outn, outp, 0, 800e-9, 1.8)
    assert window_frequency(time, outn, outp, 700e-9, 800e-9) == pytest.approx(600e6, rel=1e-4)


def test_latched_ring_is_dead():
    time = np.linspace(0, 100e-9, 5001)
    outp = np.full_like(time, 0.057)
    outn = outp + 9e-6 * np.sin(2 * np.pi * 600e6 * time)
    assert not ring_runs(time, outp, outn, 0, 100e-9, 1.8)
    with pytest.raises(MeasureError):
        start_time(time, outp, outn, 1.8, 100e-9)


def test_small_swing_is_dead():
    time, outp, outn = ring_wave(start=0, stop=100e-9)
    assert not ring_runs(time, 0.6 + (outp - 0.6) / 3, 0.6 + (outn - 0.6) / 3, 0, 100e-9, 1.8)


def test_window_outside_waveform_raises():
    time, outp, outn = ring_wave()
    with pytest.raises(MeasureError):
        ring_runs(time, outp, outn, 700e-9, 900e-9, 1.8)


def test_cases_read_and_garbled(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("name start stop band\nramp 0 3e-6 4\nswitch 3e-6 3.04e-6 0\n")
    assert read_cases(path) == [("ramp", 0.0, 3e-6, 4), ("switch", 3e-6, 3.04e-6, 0)]
    path.write_text("name start stop band\nswitch 3e-6 3.04e-6 9\n")
    with pytest.raises(MeasureError):
        read_cases(path)
    path.write_text("name start stop band\nswitch 3e-6 x 1\n")
    with pytest.raises(MeasureError):
        read_cases(path)
    with pytest.raises(MeasureError):
        read_cases(tmp_path / "none.txt")


# feed noise

FREQ = np.logspace(3, 8, 101)


def test_white_feed_noise_without_a_loop():
    # phase noise (kfi i / f)^2 integrates to (kfi i)^2 (1/low - 1/high)
    noise = np.full_like(FREQ, 100e-12)
    kfi, carrier = 0.8e12, 600e6
    expected = kfi * 100e-12 * np.sqrt(1 / 1e4 - 1 / 25e6) / (2 * np.pi * carrier)
    assert feed_jitter(FREQ, noise, kfi, carrier, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert feed_jitter(FREQ, 2 * noise, kfi, carrier, 1e-3) == pytest.approx(2 * expected, rel=2e-3)


def test_loop_removes_low_frequencies():
    assert loop_rejection(1e4, 1.2e6) < 1e-3
    assert loop_rejection(120e6, 1.2e6) == pytest.approx(1, abs=0.02)
    noise = np.full_like(FREQ, 100e-12)
    slow = feed_jitter(FREQ, noise, 0.8e12, 600e6, 0.6e6)
    fast = feed_jitter(FREQ, noise, 0.8e12, 600e6, 1.8e6)
    # above crossover the white part integrates as 1/crossover
    assert slow / fast == pytest.approx(np.sqrt(3), rel=0.25)
    assert fast < slow < feed_jitter(FREQ, noise, 0.8e12, 600e6, 1e-3)


def test_garbled_spectrum_raises():
    noise = np.full_like(FREQ, 100e-12)
    bad = noise.copy()
    bad[40] = -1
    with pytest.raises(MeasureError):
        feed_jitter(FREQ, bad, 0.8e12, 600e6, 1.2e6)
    with pytest.raises(MeasureError):
        feed_jitter(FREQ[:60], noise[:60], 0.8e12, 600e6, 1.2e6)
    with pytest.raises(MeasureError):
        feed_jitter(FREQ, noise[:-1], 0.8e12, 600e6, 1.2e6)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_feed_point_in_both_orders(tmp_path, order):
    lines = {"low": "low 0.88 600e6 1.15", "high": "high 0.92 612e6 1.16"}
    path = tmp_path / "point.txt"
    path.write_text("\n".join(lines[side] for side in order) + "\n")
    carrier, kvco = read_feed_point(path)
    assert carrier == pytest.approx(606e6)
    assert kvco == pytest.approx(300e6)


@pytest.mark.parametrize("text", [
    "low 0.88 -1 1.15\nhigh 0.92 612e6 1.16\n",
    "low 0.88 600e6 1.15\n",
    "low 0.88 600e6 1.15\nhigh 0.92 6x2e6 1.16\n",
])
def test_garbled_feed_point_raises(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_feed_point(path)


def test_slowest_band_counts_as_running():
    time, outp, outn = ring_wave(start=0, stop=100e-9, freq=250e6)
    assert ring_runs(time, outp, outn, 0, 100e-9, 1.8)
