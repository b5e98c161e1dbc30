import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas.charge import integral, line_fit, pair_mismatch_pct, slot_charges, window_charges
from pllmeas.waves import MeasureError


def test_integral_of_constant():
    time = np.linspace(0, 4, 9)
    assert integral(time, np.full(9, 2.0), 1.0, 3.0) == pytest.approx(4.0)


def test_integral_interpolates_ends_between_samples():
    time = np.linspace(0, 2, 5)
    assert integral(time, time, 0.3, 1.7) == pytest.approx((1.7**2 - 0.3**2) / 2)


def test_integral_keeps_sign():
    time = np.linspace(0, 1, 11)
    assert integral(time, -3 * np.ones(11), 0, 1) == pytest.approx(-3.0)


def test_slot_charges_in_order():
    time = np.linspace(0, 4, 4001)
    current = np.where((time > 1.2) & (time < 1.5), 1.0, 0.0)
    current += np.where((time > 2.1) & (time < 2.3), -2.0, 0.0)
    charges = slot_charges(time, current, 1.0, 0, 4)
    assert charges == pytest.approx([0.0, 0.3, -0.4, 0.0], abs=2e-3)


def test_slot_charges_from_later_slot():
    time = np.linspace(0, 4, 4001)
    current = np.where(time < 2, 0.0, 1.0 + time)
    charges = slot_charges(time, current, 1.0, 2, 2)
    assert charges == pytest.approx([3.5, 4.5], abs=1e-3)


def test_slot_beyond_waveform_raises():
    time = np.linspace(0, 3, 31)
    with pytest.raises(MeasureError):
        slot_charges(time, np.ones(31), 1.0, 2, 2)


def test_bad_inputs_raise():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        integral(time, np.ones(10), 0, 1)
    with pytest.raises(MeasureError):
        integral(time, np.ones(11), 0.5, 0.5)
    with pytest.raises(MeasureError):
        slot_charges(time, np.ones(11), 0.1, 0, 0)
    with pytest.raises(MeasureError):
        integral([0.0], [1.0], 0, 1)


def test_window_charges_pick_each_pulse():
    time = np.linspace(0, 10, 10001)
    current = np.where((time > 1) & (time < 2), -1.0, 0.0) + np.where((time > 6) & (time < 8), 0.5, 0.0)
    charges = window_charges(time, current, [0.5, 5.5], 3.0)
    assert charges == pytest.approx([-1.0, 1.0], abs=2e-3)


def test_window_charges_need_length():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        window_charges(time, np.ones(11), [0.0], 0.0)
    with pytest.raises(MeasureError):
        window_charges(time, np.ones(11), [], 0.5)


def test_line_fit_recovers_sinking_slope():
    codes = np.array([0, 63, 1, 62, 2, 61])
    charges = 80e-15 - 2.5e-15 * codes
    intercept, slope = line_fit(codes, charges)
    assert intercept == pytest.approx(80e-15)
    assert slope == pytest.approx(-2.5e-15)


def test_line_fit_refuses_one_code_or_garbage():
    with pytest.raises(MeasureError):
        line_fit([5, 5, 5], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        line_fit([0, 1, 2], [1.0, np.nan, 3.0])
    with pytest.raises(MeasureError):
        line_fit([0, 1, 2], [1.0, 2.0])


def test_pair_mismatch_takes_the_worse_pair_in_either_order():
    assert pair_mismatch_pct([1.00, 1.0, 1.0, 1.02]) == pytest.approx(100 * 0.02 / 1.01)
    assert pair_mismatch_pct([1.02, 1.0, 1.0, 1.00]) == pytest.approx(100 * 0.02 / 1.01)
    assert pair_mismatch_pct([1.0, 1.006, 1.0, 1.0]) == pytest.approx(100 * 0.006 / 1.003)
    assert pair_mismatch_pct([1.0, 1.0, 1.006, 1.0]) == pytest.approx(100 * 0.006 / 1.003)
    assert pair_mismatch_pct([1.0, 1.004, 1.0, 1.01]) == pytest.approx(100 * 0.01 / 1.005)


def test_pair_mismatch_ignores_arrays_of_other_pairs():
    assert pair_mismatch_pct([1.0, 1.5, 1.5, 1.0]) == pytest.approx(0.0)


def test_pair_mismatch_refuses_wrong_count_or_zero():
    with pytest.raises(MeasureError):
        pair_mismatch_pct([1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        pair_mismatch_pct([0.0, 1.0, 1.0, 0.0])


def test_dad_post_fails_without_runs(tmp_path):
    script = Path(__file__).resolve().parent.parent / "benches" / "dad_post.py"
    (tmp_path / "dad_count1.txt").write_text("0 1e-6 0\n")
    result = subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
