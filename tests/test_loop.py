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
    assert state["mean_last"] == pytest.approx(0.3e-9, rel=1e-6)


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


# latency, printed values and the oscillator's lock point

def test_latency_read_from_package(tmp_path):
    from pllmeas.loop import read_latency
    package = tmp_path / "pll_pkg.sv"
    package.write_text("package pll_pkg;\n    localparam int DIVIDER_LATENCY = 3;\nendpackage\n")
    assert read_latency(package) == 3


@pytest.mark.parametrize("text", [
    "package pll_pkg;\nendpackage\n",
    "localparam int DIVIDER_LATENCY = 2;\nlocalparam int DIVIDER_LATENCY = 1;\n",
    "localparam int DIVIDER_LATENCY = 0;\n",
    None,
])
def test_latency_missing_doubled_low_or_absent_fails(tmp_path, text):
    from pllmeas.loop import read_latency
    package = tmp_path / "pll_pkg.sv"
    if text is not None:
        package.write_text(text)
    with pytest.raises(MeasureError):
        read_latency(package)


def test_printed_values_read_and_garbled():
    from pllmeas.loop import printed_values
    text = "noise\nloop_steps = 14050\n f0 = 6.1728e+08\n"
    assert printed_values(text, "f0") == [6.1728e8]
    assert printed_values(text, "loop_steps") == [14050.0]
    with pytest.raises(MeasureError):
        printed_values(text, "f1")
    with pytest.raises(MeasureError):
        printed_values("f0 = garbage\n", "f0")
    with pytest.raises(MeasureError):
        printed_values("f0 = nan\n", "f0")


def test_band_bisection_picks_nearest():
    from pllmeas.loop import band_for
    mids = [400e6, 460e6, 520e6, 590e6, 660e6, 740e6, 830e6, 930e6]
    visited = []

    def mid(band):
        visited.append(band)
        return mids[band]

    assert band_for(617.28e6, mid) == 3
    assert band_for(640e6, lambda band: mids[band]) == 4
    assert len(set(visited)) <= 4


def test_lock_point_on_curve():
    from pllmeas.loop import lock_point
    points = np.linspace(0.55, 1.25, 8)
    curve = 500e6 * np.exp(0.4 * (points - 0.55))
    target = 500e6 * np.exp(0.4 * 0.35)
    assert lock_point(points, curve, target) == pytest.approx(0.9, abs=1e-9)


def test_lock_point_outside_or_falling_curve_fails():
    from pllmeas.loop import lock_point
    points = np.linspace(0.55, 1.25, 8)
    curve = np.linspace(500e6, 700e6, 8)
    with pytest.raises(MeasureError):
        lock_point(points, curve, 750e6)
    with pytest.raises(MeasureError):
        lock_point(points, curve[::-1], 600e6)


def test_curve_gain_on_each_segment():
    from pllmeas.loop import curve_gain
    points = [0.55, 0.725, 0.9, 1.075]
    curve = [530e6, 585e6, 648e6, 713e6]
    assert curve_gain(points, curve, 0.817) == pytest.approx(360e6)
    assert curve_gain(points, curve, 0.6) == pytest.approx(55e6 / 0.175)
    # a point on a joint takes the segment above it, the last point the segment below
    assert curve_gain(points, curve, 0.725) == pytest.approx(360e6)
    assert curve_gain(points, curve, 1.075) == pytest.approx(65e6 / 0.175)


def test_curve_gain_outside_or_garbled_fails():
    from pllmeas.loop import curve_gain
    points = [0.55, 0.725, 0.9]
    curve = [530e6, 585e6, 648e6]
    with pytest.raises(MeasureError):
        curve_gain(points, curve, 0.95)
    with pytest.raises(MeasureError):
        curve_gain(points, curve[:2], 0.7)
    with pytest.raises(MeasureError):
        curve_gain(points[::-1], curve, 0.7)


def test_moduli_sampled_before_edges():
    from pllmeas.loop import moduli_at
    time = np.arange(0, 100) * 1e-9
    word = np.where(time < 50e-9, 12, 19)
    bits = [((word >> bit) & 1) * 1.8 for bit in range(4, -1, -1)]
    assert list(moduli_at(time, bits, [20.5e-9, 70.5e-9], 1.8)) == [12, 19]


def test_moduli_between_levels_fail():
    from pllmeas.loop import moduli_at
    time = np.arange(0, 10) * 1e-9
    bits = [np.full(10, 0.9)] + [np.zeros(10)] * 4
    with pytest.raises(MeasureError):
        moduli_at(time, bits, [5e-9], 1.8)


def test_stored_charge_sums_capacitors():
    from pllmeas.loop import stored_charge
    time = np.linspace(0, 10e-9, 11)
    run = {"time": time, "c1": 0.9 + 1e6 * time, "pump": np.full(11, 0.9)}
    charge = stored_charge(run, {"c1": 300e-12, "pump": 2e-12}, 1e-9, 6e-9)
    assert charge == pytest.approx(300e-12 * 5e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        stored_charge(run, {"c1": 1e-12}, 5e-9, 20e-9)


# share clearance

def pulse_train(starts, width, stop=200e-9, points=20001):
    time = np.linspace(0, stop, points)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


def test_high_intervals_of_pulses():
    from pllmeas.loop import high_intervals
    time, value = pulse_train([10e-9, 50e-9], 3e-9)
    intervals = high_intervals(time, value, 0.9)
    assert intervals.shape == (2, 2)
    assert intervals[0] == pytest.approx([10e-9, 13e-9], abs=0.02e-9)


def test_clearance_known_gap():
    from pllmeas.loop import share_clearance
    share = [[5e-9, 6.5e-9], [25e-9, 26.5e-9]]
    currents = [[0.0, 3e-9], [8e-9, 9e-9], [20e-9, 23.5e-9], [30e-9, 31e-9]]
    assert share_clearance(share, currents) == pytest.approx(1.5e-9, rel=1e-9)


def test_clearance_worst_side_found_either_order():
    from pllmeas.loop import share_clearance
    share = [[5e-9, 6e-9]]
    before = [[0.0, 4.2e-9], [7e-9, 8e-9]]
    after = [[0.0, 4.0e-9], [6.3e-9, 8e-9]]
    assert share_clearance(share, before) == pytest.approx(0.8e-9, rel=1e-9)
    assert share_clearance(share, after) == pytest.approx(0.3e-9, rel=1e-9)
    assert share_clearance(share, after[::-1]) == pytest.approx(0.3e-9, rel=1e-9)


def test_clearance_overlap_is_negative():
    from pllmeas.loop import share_clearance
    assert share_clearance([[5e-9, 6e-9]], [[5.8e-9, 9e-9]]) == pytest.approx(-0.2e-9, rel=1e-9)


def test_clearance_only_after_given_time():
    from pllmeas.loop import share_clearance
    share = [[5e-9, 6e-9], [25e-9, 26e-9]]
    currents = [[5.5e-9, 5.7e-9], [20e-9, 23e-9]]
    assert share_clearance(share, currents, after=10e-9) == pytest.approx(2e-9, rel=1e-9)


def test_clearance_needs_both():
    from pllmeas.loop import share_clearance
    with pytest.raises(MeasureError):
        share_clearance([], [[0, 1e-9]])
    with pytest.raises(MeasureError):
        share_clearance([[0, 1e-9]], [])


# model against transistors

def decay(initial=-2e-9, tau=0.3e-6, cycles=100):
    times = np.arange(cycles) * TREF
    return times, initial * np.exp(-times / tau)


def test_identical_responses_agree():
    from pllmeas.loop import model_error_pct
    record = decay()
    assert model_error_pct(record, record, -2e-9) == pytest.approx(0.0, abs=1e-9)


def test_known_difference_in_percent():
    from pllmeas.loop import model_error_pct
    times, errors = decay()
    shifted = (times, errors + 0.1e-9)
    assert model_error_pct(shifted, (times, errors), -2e-9) == pytest.approx(5.0)
    assert model_error_pct((times, errors), shifted, -2e-9) == pytest.approx(5.0)


def test_worst_of_three_points():
    from pllmeas.loop import model_error_pct
    times, errors = decay()
    bump = errors.copy()
    bump[np.abs(times - 0.5e-6) <= 80e-9] += 0.4e-9
    assert model_error_pct((times, bump), (times, errors), -2e-9) == pytest.approx(20.0)
    assert model_error_pct((times, errors), (times, bump), 2e-9) == pytest.approx(20.0)


def test_step_means_at_each_point():
    from pllmeas.loop import step_means
    times, errors = decay()
    means = step_means(times, errors, half_width=90e-9)
    assert [at for at, _ in means] == [0.25e-6, 0.5e-6, 1.0e-6]
    # the nine cycles from 420 to 580 ns
    expected = np.mean(-2e-9 * np.exp(-np.arange(21, 30) * TREF / 0.3e-6))
    assert means[1][1] == pytest.approx(expected, rel=1e-9)
    assert means[0][1] < means[1][1] < means[2][1] < 0


def test_agreement_needs_cycles_and_a_step():
    from pllmeas.loop import model_error_pct
    times, errors = decay(cycles=30)
    with pytest.raises(MeasureError):
        model_error_pct((times, errors), (times, errors), -2e-9)
    record = decay()
    with pytest.raises(MeasureError):
        model_error_pct(record, record, 0.0)


def test_divider_delay_from_either_vco_edge():
    from pllmeas.loop import divider_delay
    vco = np.arange(0, 100) * 0.8e-9
    div = vco[[10, 23, 35]] + 0.2e-9
    assert divider_delay(vco, div) == pytest.approx(0.2e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        divider_delay(vco + 1e-9, [0.5e-9])


def test_step_response_from_first_reference_edge():
    from pllmeas.loop import step_response
    ref = 10e-9 + np.arange(60) * TREF
    div = ref - 2e-9 * np.exp(-np.arange(60) / 10)
    times, errors = step_response(ref, div, TREF)
    assert times[0] == 0 and times[5] == pytest.approx(5 * TREF, rel=1e-9)
    assert errors[0] == pytest.approx(-2e-9, rel=1e-9)


def test_first_regular_edge_skips_power_up_periods():
    from pllmeas.loop import first_regular_edge
    rises = np.array([1.46, 42.93, 49.56, 69.49, 89.49, 109.54]) * 1e-9
    assert first_regular_edge(rises, 20e-9) == pytest.approx(69.49e-9, rel=1e-9)
    assert first_regular_edge(rises, 20e-9, after=70e-9) == pytest.approx(89.49e-9, rel=1e-9)


def test_first_regular_edge_needs_one():
    from pllmeas.loop import first_regular_edge
    with pytest.raises(MeasureError):
        first_regular_edge(np.array([1.0, 35.0, 41.0, 61.0]) * 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        first_regular_edge(np.array([1.0, 21.0]) * 1e-9, 0.0)


def test_start_edge_found_near_prediction():
    from pllmeas.loop import start_edge
    rises = np.array([1.46, 42.93, 49.56, 69.49, 89.49, 109.54]) * 1e-9
    assert start_edge(rises, 89.47e-9, 20e-9, 50e-12) == pytest.approx(89.49e-9, rel=1e-9)
    assert start_edge(rises, 109.56e-9, 20e-9, 50e-12) == pytest.approx(109.54e-9, rel=1e-9)


def test_start_edge_off_prediction_or_in_power_up_fails():
    from pllmeas.loop import start_edge
    rises = np.array([1.46, 42.93, 49.56, 69.49, 89.49, 109.54]) * 1e-9
    with pytest.raises(MeasureError):
        start_edge(rises, 89.60e-9, 20e-9, 50e-12)
    with pytest.raises(MeasureError):
        start_edge(rises, 49.56e-9, 20e-9, 50e-12)
    with pytest.raises(MeasureError):
        start_edge(np.array([]), 89.49e-9, 20e-9, 50e-12)
