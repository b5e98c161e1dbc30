import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas.charge import (code_values, integral, ladder_bits, line_fit, pair_mismatch_pct, slot_charges,
                            switching_slopes, window_charges)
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
    assert intercept == pytest.approx(80e-15, rel=1e-9)
    assert slope == pytest.approx(-2.5e-15, rel=1e-9)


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


def test_ladder_bits_per_array():
    bits = np.array([[1.0, 2.0, 4.0, 8.0, 16.0, 32.0], [1.1, 2.1, 4.1, 8.1, 16.1, 32.1],
                     [0.9, 1.9, 3.9, 7.9, 15.9, 31.9], [1.2, 2.2, 4.2, 8.2, 16.2, 32.2]])
    base = 5.0
    levels = [base] + [base + np.sum(bits[array, :bit + 1]) for array in range(4) for bit in range(6)]
    assert ladder_bits(levels) == pytest.approx(bits)


def test_ladder_bits_refuses_short_or_garbled_ladder():
    with pytest.raises(MeasureError):
        ladder_bits(np.zeros(24))
    levels = np.zeros(25)
    levels[7] = np.nan
    with pytest.raises(MeasureError):
        ladder_bits(levels)


def test_code_values_sum_the_bits():
    values = code_values([1.0, 10.0, 100.0])
    assert values == pytest.approx([0, 1, 10, 11, 100, 101, 110, 111])
    assert code_values([-0.3, -0.6])[3] == pytest.approx(-0.9)


def bench_like_windows(slopes, drift=0.02, constant=0.5):
    sets = np.array([(32, 31, 31, 32), (63, 31, 32, 0), (32, 31, 31, 32), (0, 31, 32, 63), (32, 31, 31, 32),
                     (31, 63, 0, 32), (32, 31, 31, 32), (31, 0, 63, 32), (0, 31, 32, 31), (63, 31, 32, 31)])
    slots = np.arange(4, 14)
    residuals = constant + drift * slots + sets @ np.asarray(slopes)
    return sets, residuals, slots


def test_switching_slopes_known_answer():
    slopes = [-0.010, -0.012, -0.009, -0.011]
    sets, residuals, slots = bench_like_windows(slopes)
    found, drift, left = switching_slopes(sets, residuals, slots, 126)
    # both pairs add up to the same slope here, which the fit takes as given
    assert found == pytest.approx(slopes, rel=1e-9)
    assert drift == pytest.approx(0.02)
    assert left < 1e-12


def test_switching_slopes_follow_the_arrays_in_either_order():
    found, _, _ = switching_slopes(*bench_like_windows([-0.010, -0.010, -0.010, -0.012]), 126)
    assert found[3] < found[0]
    found, _, _ = switching_slopes(*bench_like_windows([-0.012, -0.010, -0.010, -0.010]), 126)
    assert found[0] < found[3]


def test_switching_slopes_refuse_garbled_windows():
    sets, residuals, slots = bench_like_windows([-0.01] * 4)
    with pytest.raises(MeasureError):
        switching_slopes(sets, residuals[:-1], slots, 126)
    bad = residuals.copy()
    bad[2] = np.inf
    with pytest.raises(MeasureError):
        switching_slopes(sets, bad, slots, 126)
    with pytest.raises(MeasureError):
        switching_slopes(sets[:8], residuals[:8], slots[:8], 126)


def run_post(folder):
    script = Path(__file__).resolve().parent.parent / "benches" / "dad_post.py"
    return subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_dad_post_fails_without_runs(tmp_path):
    (tmp_path / "dad_windows.txt").write_text("0 1e-6 0 0.9 0 -1e-5\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_dad_post_fails_on_a_garbled_ladder(tmp_path):
    lines = [f"i(vamm) = {3.9e-5 - 3e-7 * k:.6e}" for k in range(25)]
    lines[10] = "i(vamm) = nan-ish"
    (tmp_path / "dad_bits.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
