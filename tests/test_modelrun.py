from pathlib import Path

import numpy as np
import pytest

from pllmeas.modelrun import after, lock_time, read_output, read_record, trim_time
from pllmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def record(errors, start=10e-6):
    errors = np.asarray(errors, dtype=float)
    return {"time": start + 20e-9 * np.arange(errors.size), "phase_error": errors}


def test_record_of_a_model_run():
    data = read_record(CASES / "model_record.txt")
    assert data["time"].size == 60
    assert data["band"][0] == 4
    assert data["locked"][-1] == 1


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_record(CASES / "model_record_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "none.txt")


def test_output_of_a_model_run():
    events, codes, sums = read_output((CASES / "model_output.txt").read_text())
    assert events["locked"] == [pytest.approx(14.753e-6)]
    assert codes == {"gain": 16, "band": 4, "updn": 16, "ofs": 15}
    assert sums[1][0] == pytest.approx(complex(-3.054252190e-03, 2.175294792e-03))
    assert sums[3][2] == pytest.approx(1.40143e-4)


def test_output_without_final_line_fails():
    with pytest.raises(MeasureError):
        read_output("event enable 2.93e-07\nevent locked 1.4753e-05\n")


def test_lock_time_from_enable_with_a_settled_phase():
    events = {"enable": [1e-6], "locked": [15e-6]}
    dither = 2e-9 * np.sin(np.arange(300))
    seconds, settled = lock_time(events, record(0.1e-9 + dither))
    assert seconds == pytest.approx(14e-6)
    assert settled


def test_lock_before_the_phase_settles():
    events = {"enable": [1e-6], "locked": [15e-6]}
    assert not lock_time(events, record(np.full(300, 0.8e-9)))[1]
    assert not lock_time(events, record(np.full(300, -0.8e-9)))[1]
    slipped = np.zeros(300)
    slipped[240] = np.nan
    assert not lock_time(events, record(slipped))[1]


def test_lock_without_event_fails():
    with pytest.raises(MeasureError):
        lock_time({"enable": [1e-6]}, record(np.zeros(300)))


def test_trim_time_after_lock():
    assert trim_time({"locked": [15e-6], "trim_done": [35e-6]}) == pytest.approx(20e-6)
    with pytest.raises(MeasureError):
        trim_time({"locked": [35e-6], "trim_done": [15e-6]})


def test_cycles_after_a_start():
    errors = np.zeros(100)
    errors[20] = np.nan
    assert after(record(errors), 10e-6 + 50 * 20e-9)["time"].size == 50


def test_slip_after_start_fails():
    errors = np.zeros(100)
    errors[80] = np.nan
    with pytest.raises(MeasureError):
        after(record(errors), 10e-6 + 50 * 20e-9)
