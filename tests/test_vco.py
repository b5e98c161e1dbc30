from pathlib import Path

import numpy as np
import pytest

from pllmeas.vco import BANDS, COLUMNS, TuningTable, read_tuning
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


def test_even_grid_has_no_middle_point():
    vctrl = np.linspace(0.55, 1.25, 6)
    freq = np.tile(5e8 * np.exp(0.4 * vctrl), (BANDS, 1))
    table = TuningTable(vctrl, freq, freq, freq, freq)
    assert table.local_gain_ratios().shape == (BANDS, 4)
    with pytest.raises(MeasureError):
        table.gain_ratio()
