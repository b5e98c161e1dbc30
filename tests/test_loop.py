import numpy as np
import pytest

from pllmeas.loop import correction_sign, count_errors, lock_state, time_errors
from pllmeas.waves import MeasureError

TREF = 20e-9


def settled_run(cycles=200, offset=0.3e-9, dither=0.0):
    ref = np.arange(cycles) * TREF + 5e-9
    jitter = dither * np.sin(np.arange(cycles))
    return ref, ref + offset + jitter


def test_settled_run_is_locked():
    ref, div = settled_run()
    state = lock_state(ref, div, TREF)
    assert state["locked"] == 1
    assert state["mean_last"] == pytest.approx(0.3e-9)


def test_dithered_divider_still_locked():
    ref, div = settled_run(dither=2.5e-9)
    assert lock_state(ref, div, TREF)["locked"] == 1


def test_large_offset_is_not_locked():
    ref, div = settled_run(offset=1.5e-9)
    assert lock_state(ref, div, TREF)["locked"] == 0


def test_drifting_error_is_not_locked():
    ref, div = settled_run(offset=0.0)
    div = div + np.linspace(0, 2.0e-9, div.size)
    assert lock_state(ref, div, TREF)["locked"] == 0


def test_missing_divider_edge_is_a_slip():
    ref, div = settled_run()
    div = np.delete(div, 180)
    state = lock_state(ref, div, TREF)
    assert state["slips"] == 1 and state["locked"] == 0


def test_extra_divider_edge_is_a_slip():
    ref, div = settled_run()
    div = np.sort(np.append(div, div[150] + 3e-9))
    errors, slips = time_errors(ref, div, TREF)
    assert slips[150] and np.isnan(errors[150])
    assert lock_state(ref, div, TREF)["locked"] == 0


def test_error_sign_is_divider_minus_reference():
    ref, div = settled_run(offset=-0.7e-9)
    errors, _ = time_errors(ref, div, TREF)
    assert np.allclose(errors, -0.7e-9)


def test_too_short_run_raises():
    ref, div = settled_run(cycles=40)
    with pytest.raises(MeasureError):
        lock_state(ref, div, TREF)


def test_counts_match_moduli():
    tvco = 1.0 / 617.28e6
    moduli = [12, 13, 12, 7, 20, 12]
    div = np.concatenate(([0.0], np.cumsum(moduli))) * tvco + 0.4 * tvco
    vco = np.arange(0, sum(moduli) + 3) * tvco
    errors, counts = count_errors(vco, div, moduli)
    assert errors == 0 and list(counts) == moduli


def test_count_error_found():
    tvco = 1.0
    div = np.array([0.5, 12.5, 25.5, 37.5])
    vco = np.arange(0, 40) * tvco
    errors, counts = count_errors(vco, div, [12, 12, 12])
    assert errors == 1 and list(counts) == [12, 13, 12]


def test_count_needs_matching_moduli():
    with pytest.raises(MeasureError):
        count_errors(np.arange(30.0), np.array([0.5, 12.5]), [12, 12])


def test_count_needs_vco_edges_spanning():
    with pytest.raises(MeasureError):
        count_errors(np.arange(10.0), np.array([0.5, 12.5]), [12])


def test_correction_sign_both_ways():
    assert correction_sign(2e-9, 1e-13) == 1
    assert correction_sign(-2e-9, -1e-13) == 1
    assert correction_sign(2e-9, -1e-13) == 0
    assert correction_sign(-2e-9, 1e-13) == 0


def test_correction_sign_refuses_nan_and_zero():
    with pytest.raises(MeasureError):
        correction_sign(np.nan, 1.0)
    with pytest.raises(MeasureError):
        correction_sign(1e-9, 0.0)


def test_code_change_outside_windows_passes():
    from pllmeas.loop import changes_in_windows
    rises = np.array([10.0, 30.0]) * 1e-9
    falls = rises + 3e-9
    changes = np.array([16.0, 36.0]) * 1e-9
    assert changes_in_windows(changes, rises, falls) == 0


def test_code_change_inside_and_just_after_window_counted():
    from pllmeas.loop import changes_in_windows
    rises = np.array([10.0, 30.0]) * 1e-9
    falls = rises + 3e-9
    changes = np.array([12.0, 33.1, 50.0]) * 1e-9
    assert changes_in_windows(changes, rises, falls) == 2


def test_code_change_needs_windows():
    from pllmeas.loop import changes_in_windows
    with pytest.raises(MeasureError):
        changes_in_windows([1e-9], [], [])
