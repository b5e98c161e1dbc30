import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllmeas.modelrun import after, lock_time, read_output, read_record, trim_time, window_terms
from pllmeas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
BINARY = Path(__file__).resolve().parents[1] / "build/model/Vmodel_bench"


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


# window deck: node capacitance 0.15 pF, internal nodes 0.6 pF, 12 fC at the opening, -8 fC at the close
OPENS, CLOSES = 10e-9, 18.1e-9


def window_run(swing, open_window, inner=0.6e-12, fixed=0.15e-12, at_opening=12e-15, at_closing=-8e-15,
               open_current=2e-6, shut_current=-1e-9):
    time = np.arange(0, 23e-9, 2e-12)
    pump = 0.8 + swing * np.clip((time - 14e-9) / 1e-9, 0, 1) - swing * np.clip((time - 20.1e-9) / 1e-9, 0, 1)
    inside = open_window & (time > OPENS) & (time < CLOSES)
    current = -(fixed + inner * inside) * np.gradient(pump, time)
    current += np.where(inside, open_current, shut_current)
    if open_window:
        for centre, charge in ((OPENS + 0.3e-9, at_opening), (CLOSES + 0.6e-9, at_closing)):
            current += charge * np.exp(-0.5 * ((time - centre) / 0.1e-9) ** 2) / (0.1e-9 * np.sqrt(2 * np.pi))
    return {"time": time, "pump": pump, "current": current}


def window_runs(**values):
    opened = {swing: window_run(swing, True, **values) for swing in (-0.1, -0.05, 0.0, 0.05, 0.1)}
    shut = {swing: window_run(swing, False, **values) for swing in (-0.1, 0.0, 0.1)}
    return opened, shut


def test_window_terms_of_a_known_deck():
    opened, shut = window_runs()
    cap, at_opening, at_closing = window_terms(opened, shut, (OPENS, CLOSES), 2e-6, -1e-9)
    assert cap == pytest.approx(0.6e-12, rel=0.01)
    assert at_opening == pytest.approx(12e-15, abs=0.1e-15)
    assert at_closing == pytest.approx(-8e-15, abs=0.1e-15)


def test_window_terms_follow_the_internal_nodes_only():
    opened, shut = window_runs(inner=0.3e-12, fixed=0.4e-12, at_opening=-5e-15, at_closing=9e-15)
    cap, at_opening, at_closing = window_terms(opened, shut, (OPENS, CLOSES), 2e-6, -1e-9)
    assert cap == pytest.approx(0.3e-12, rel=0.01)
    assert at_opening == pytest.approx(-5e-15, abs=0.1e-15)
    assert at_closing == pytest.approx(9e-15, abs=0.1e-15)


def test_window_terms_need_the_run_without_swing():
    opened, shut = window_runs()
    del opened[0.0]
    with pytest.raises(MeasureError):
        window_terms(opened, shut, (OPENS, CLOSES), 2e-6, -1e-9)


def test_window_terms_need_a_swing():
    opened, shut = window_runs()
    shut = {0.0: shut[0.0], 0.001: window_run(0.0, False)}
    with pytest.raises(MeasureError):
        window_terms(opened, shut, (OPENS, CLOSES), 2e-6, -1e-9)


def test_window_terms_reject_a_garbled_current():
    opened, shut = window_runs()
    opened[0.0]["current"][500] = np.nan
    with pytest.raises(MeasureError):
        window_terms(opened, shut, (OPENS, CLOSES), 2e-6, -1e-9)


def run_model(tmp_path, extra):
    params = tmp_path / "params.txt"
    text = (CASES / "model_params_tt.txt").read_text()
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("window_"))
    params.write_text(text + extra)
    command = [str(BINARY), f"+params={params}", "+preset", "+preset_band=4", "+stop_us=0.3"]
    return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, check=False)


def test_model_reads_the_window_term(tmp_path):
    done = run_model(tmp_path, "window_cap 0.6e-12\nwindow_charge 12e-15 -8e-15\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "window_cap" not in done.stdout
    done = run_model(tmp_path, "")
    assert done.returncode != 0 or "%Fatal" in done.stdout


@pytest.mark.parametrize("extra", ["window_charge 12e-15\n", "window_cap -0.6e-12\nwindow_charge 0 0\n",
                                   "window_cap 0.6 pF\n", "window_cap 0.6e-12\n"])
def test_model_rejects_a_garbled_window_term(tmp_path, extra):
    done = run_model(tmp_path, extra)
    assert done.returncode != 0 or "%Error" in done.stdout or "%Fatal" in done.stdout
