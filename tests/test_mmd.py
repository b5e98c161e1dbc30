from pathlib import Path

import numpy as np
import pytest

from pllmeas.mmd import (
    SEQUENCE,
    check_periods,
    coverage_missing,
    cycles_between,
    divider_figures,
    sample_moduli,
    state_file_text,
)
from pllmeas.waves import MeasureError

TVCO = 1e-9
VDD = 1.8


def bench_waves(written, lag=2, slip=None, points=20):
    """Waveforms of an ideal divider: p written 1 ns after each div fall, applied lag periods on."""
    periods = [written[0]] * (lag - 1) + list(written)
    if slip is not None:
        periods[slip] += 1
    div_cycles = np.concatenate(([2], 2 + np.cumsum(periods)))
    total = int(div_cycles[-1]) + 5
    time = np.arange(total * points) * TVCO / points
    phase = 2 * np.pi * time / TVCO
    div = np.zeros_like(time)
    for start in div_cycles:
        div[(time >= (start + 0.3) * TVCO) & (time < (start + 3.3) * TVCO)] = VDD
    value = np.full(time.shape, written[0])
    for k, start in enumerate(div_cycles[:-1]):
        if k + 1 < len(written):
            value[time >= (start + 3.3) * TVCO + 1e-9] = written[k + 1]
    waves = {"time": time, "outp": 0.7 + 0.6 * np.sin(phase), "outn": 0.7 - 0.6 * np.sin(phase), "div": div}
    for bit in range(5):
        waves[f"p{bit}"] = VDD * ((value >> bit) & 1)
    return waves


def test_ideal_divider_has_no_miscount():
    miscounts, checked, pairs = divider_figures(bench_waves(SEQUENCE), VDD)
    assert miscounts == 0
    assert checked == len(SEQUENCE) - 1
    assert pairs[0] == (20, 20)


def test_one_period_too_long_is_caught():
    miscounts, _, _ = divider_figures(bench_waves(SEQUENCE, slip=20), VDD)
    assert miscounts == 1


def test_divider_one_period_late_is_caught():
    miscounts, _, _ = divider_figures(bench_waves(SEQUENCE, lag=3), VDD)
    assert miscounts > 10


def test_divider_one_period_early_is_caught():
    # the bench's record runs a period past the sequence, which an early divider needs
    miscounts, _, _ = divider_figures(bench_waves(SEQUENCE + SEQUENCE[-1:], lag=1), VDD)
    assert miscounts > 10


def test_record_cut_before_the_last_modulus_raises():
    with pytest.raises(MeasureError, match="not covered: up to 19"):
        divider_figures(bench_waves(SEQUENCE[:-1]), VDD)
    # every modulus and entry is there, but the sequence is left before its end
    with pytest.raises(MeasureError, match="ends before"):
        divider_figures(bench_waves(SEQUENCE[:-1] + (17, 19)), VDD)
    miscounts, checked, _ = divider_figures(bench_waves(SEQUENCE + (20, 20)), VDD)
    assert (miscounts, checked) == (0, len(SEQUENCE) + 1)


def test_short_run_misses_coverage():
    with pytest.raises(MeasureError, match="not covered"):
        divider_figures(bench_waves(SEQUENCE[:12]), VDD)


def test_missing_div_edges_raise():
    waves = bench_waves(SEQUENCE)
    waves["div"] = np.zeros_like(waves["div"])
    with pytest.raises(MeasureError):
        divider_figures(waves, VDD)


def test_bit_between_levels_raises():
    time = np.linspace(0, 10e-9, 11)
    bits = [np.full(11, VDD)] * 4 + [np.full(11, 0.9)]
    with pytest.raises(MeasureError, match="between logic levels"):
        sample_moduli(time, bits, [5e-9], VDD)


def test_sample_moduli_reads_p4_first():
    time = np.linspace(0, 10e-9, 11)
    bits = [np.full(11, VDD * b) for b in (1, 0, 1, 0, 0)]
    assert sample_moduli(time, bits, [2e-9, 7e-9], VDD).tolist() == [20, 20]


def test_cycles_between_counts_half_open_intervals():
    clock = np.arange(40) + 0.2
    assert cycles_between(clock, [0.5, 7.5, 27.5]).tolist() == [7, 20]
    assert cycles_between(clock, [0.5, 20.5, 27.5]).tolist() == [20, 7]


def test_cycles_between_rejects_garbled_edges():
    with pytest.raises(MeasureError):
        cycles_between([1.0, 3.0, 2.0, 4.0], [0.5, 3.5])
    with pytest.raises(MeasureError):
        cycles_between([1.0, 2.0], [0.5, 3.5])
    with pytest.raises(MeasureError):
        cycles_between([1.0, 2.0], [0.5])


def test_check_periods_pairs_with_lag():
    moduli = [20, 20, 7, 20, 9]
    counts = [20, 20, 20, 7]
    assert check_periods(counts, moduli, lag=2, settle=0)[:2] == (0, 3)
    assert check_periods(counts, moduli, lag=1, settle=0)[:2] == (2, 4)


def test_check_periods_rejects_mismatched_lengths():
    with pytest.raises(MeasureError):
        check_periods([7, 7], [7, 7], lag=2)


def test_coverage_names_missing_jump():
    expected = SEQUENCE[1:5] + SEQUENCE[6:]
    assert coverage_missing([(m, m) for m in expected]) == ["7->20", "up to 20", "down to 19"]


def test_coverage_names_missing_entries():
    expected = (20, 20, 7, 7, 20, 7) + tuple(range(8, 21))
    assert coverage_missing([(m, m) for m in expected]) == [f"down to {m}" for m in range(8, 20)]
    assert coverage_missing([(m, m) for m in reversed(expected)]) == [f"up to {m}" for m in range(8, 20)]


def test_state_file_matches_committed_table():
    table = Path(__file__).resolve().parent.parent / "benches" / "mmd_states.txt"
    assert table.read_text() == state_file_text()


def test_state_file_holds_last_state_and_lists_p4_first():
    rows = state_file_text((20, 7)).splitlines()
    assert rows[1] == "0 1s 0s 1s 0s 0s 0 -> 1"
    assert rows[-1] == "1 0s 0s 1s 1s 1s 1 -> 1"
    with pytest.raises(ValueError):
        state_file_text((3,))


def test_output_timing_in_periods():
    from pllmeas.mmd import timing_in_periods
    period = 1.25e-9
    clock = np.arange(0, 60) * period
    t0 = np.array([10.5, 22.5, 34.5]) * period
    timing = timing_in_periods(clock, t0, t0 + 2.5 * period, t0 - 2.5 * period, t0 + 2.5 * period,
                               t0 + 3 * period, t0 + 4 * period)
    assert timing["win_lead"] == pytest.approx([2.5, 2.5])
    assert timing["win_lag"] == pytest.approx([2.5, 2.5])
    assert timing["div_high"] == pytest.approx([2.5, 2.5])
    assert timing["share_start"] == pytest.approx([3.0, 3.0])
    assert timing["share_stop"] == pytest.approx([4.0, 4.0])
    assert timing["share_to_next_window"] == pytest.approx([5.5, 5.5])


def test_output_timing_swapped_share_edges_show():
    from pllmeas.mmd import timing_in_periods
    period = 1e-9
    clock = np.arange(0, 40) * period
    t0 = np.array([10.5, 20.5]) * period
    timing = timing_in_periods(clock, t0, t0 + 2.5 * period, t0 - 2.5 * period, t0 + 2.5 * period,
                               t0 + 4 * period, t0 + 3 * period)
    assert timing["share_start"][0] == pytest.approx(4.0)
    assert timing["share_stop"][0] == pytest.approx(13.0)


def test_output_timing_without_edges_fails():
    from pllmeas.mmd import timing_in_periods
    clock = np.arange(0, 40) * 1e-9
    with pytest.raises(MeasureError):
        timing_in_periods(clock, [], [], [], [], [], [])
    with pytest.raises(MeasureError):
        timing_in_periods(clock, [10.5e-9], [13e-9], [8e-9], [13e-9], [], [])
