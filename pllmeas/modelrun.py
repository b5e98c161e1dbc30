"""Records, events and lock figures of the loop model's runs, and its window term."""

import re
from pathlib import Path

import numpy as np

from .waves import MeasureError

RECORD_COLUMNS = ("time", "phase_error", "q", "gain", "band", "vctrl", "vco_error", "locked")
SETTLE_WINDOW = 32
SETTLE_LIMIT = 0.5e-9
EDGE_BEFORE = 0.5e-9
OPEN_SPAN = 1.5e-9
CLOSE_AFTER = 1.5e-9

EVENT_LINE = re.compile(r"^event (\w+) (\S+)$", re.M)
SPUR_LINE = re.compile(r"^spur (\d+) (\S+) (\S+) (\S+) (\S+)$", re.M)
FINAL_LINE = re.compile(r"^final gain (\d+) band (\d+) updn (\d+) ofs (\d+)$", re.M)


def read_record(path):
    """The per-cycle record as a dict of arrays. Slipped cycles carry a NaN phase error.

    Lines starting with # are notes and are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines or tuple(lines[0].split()) != RECORD_COLUMNS:
        raise MeasureError(f"{path}: header is not {' '.join(RECORD_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(RECORD_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(RECORD_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row '{line}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two cycles")
    data = np.array(rows)
    record = {name: data[:, index] for index, name in enumerate(RECORD_COLUMNS)}
    finite = {name: values for name, values in record.items() if name != "phase_error"}
    if not all(np.all(np.isfinite(values)) for values in finite.values()):
        raise MeasureError(f"{path}: non-finite values outside the phase error")
    if np.any(np.diff(record["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return record


def read_output(text):
    """Events (name: list of times), the final codes and the reference spur sums."""
    events = {}
    for name, at in EVENT_LINE.findall(text):
        events.setdefault(name, []).append(float(at))
    final = FINAL_LINE.search(text)
    if final is None:
        raise MeasureError("the run printed no final line, so it did not end normally")
    codes = dict(zip(("gain", "band", "updn", "ofs"), (int(value) for value in final.groups())))
    sums = {}
    for harmonic, real, imaginary, start, stop in SPUR_LINE.findall(text):
        sums[int(harmonic)] = (complex(float(real), float(imaginary)), float(start), float(stop))
    return events, codes, sums


def first(events, name):
    if name not in events:
        raise MeasureError(f"no {name} event in the run")
    return events[name][0]


def lock_time(events, record, window=SETTLE_WINDOW, limit=SETTLE_LIMIT):
    """Time from enable to locked, provided the phase error has settled by then.

    Settled means that the mean phase error of the `window` cycles before locked rose lies
    within `limit`, and none of them slipped. Returns (seconds, settled).
    """
    start = first(events, "enable")
    locked = first(events, "locked")
    before = record["phase_error"][record["time"] < locked][-window:]
    if before.size < window:
        raise MeasureError(f"fewer than {window} recorded cycles before lock")
    settled = bool(np.all(np.isfinite(before)) and abs(np.mean(before)) <= limit)
    return locked - start, settled


def trim_time(events):
    """Time from locked to trim_done."""
    locked = first(events, "locked")
    done = first(events, "trim_done")
    if done < locked:
        raise MeasureError("trim_done came before locked")
    return done - locked


def after(record, start):
    """The record's cycles from start on, which must hold no slip."""
    chosen = record["time"] >= start
    part = {name: values[chosen] for name, values in record.items()}
    if part["time"].size < 2:
        raise MeasureError(f"no cycles after {start * 1e6:.2f} us")
    if not np.all(np.isfinite(part["phase_error"])):
        raise MeasureError(f"a cycle slipped after {start * 1e6:.2f} us")
    return part


def charge(wave, start, stop):
    """Integral of wave["current"] from start to stop, trapezoidal through the samples."""
    time, current = wave["time"], wave["current"]
    if not np.all(np.isfinite(current)):
        raise MeasureError("the current is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, current), points))


def swing_slope(runs, start, stop):
    """Charge into the held pump node against its swing over the window, a straight-line fit."""
    if len(runs) < 2:
        raise MeasureError(f"{len(runs)} swings, at least two are needed")
    swings, charges = [], []
    for wave in runs:
        swings.append(float(np.interp(stop, wave["time"], wave["pump"]) - np.interp(start, wave["time"], wave["pump"])))
        charges.append(charge(wave, start, stop))
    if np.ptp(swings) < 1e-3:
        raise MeasureError("the runs do not swing the pump node")
    return float(np.polyfit(swings, charges, 1)[0])


def window_terms(opened, shut, edges, open_current, shut_current):
    """The DAD window's internal-node capacitance and its edges' charge into the pump node.

    opened and shut map the pump node's swing (V) to a run with the window opened or kept shut,
    each a dict of time, pump and current (the DAD's current into the held node). edges are the
    window's opening and closing times, open_current and shut_current the DAD's DC currents
    into the node. Returns (window_cap, charge at the opening, charge at the closing), the charges
    taken from the run without swing and net of the DC currents.
    """
    opens, closes = edges
    if not opens + OPEN_SPAN < closes:
        raise MeasureError("the window is shorter than its opening span")
    if 0.0 not in opened:
        raise MeasureError("no run of the open window without swing")
    start, stop = opens - EDGE_BEFORE, closes + CLOSE_AFTER

    # A falling node draws charge out of every capacitance on it, so both slopes are negative and
    # the shut window's is the node's own part.
    window_cap = swing_slope(list(shut.values()), start, stop) - swing_slope(list(opened.values()), start, stop)

    still = opened[0.0]
    middle = opens + OPEN_SPAN
    at_opening = charge(still, start, middle) - shut_current * EDGE_BEFORE - open_current * OPEN_SPAN
    at_closing = charge(still, middle, stop) - open_current * (closes - middle) - shut_current * CLOSE_AFTER
    return window_cap, at_opening, at_closing
