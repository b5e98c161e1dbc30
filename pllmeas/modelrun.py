"""Records, events and lock figures of the loop model's runs."""

import re
from pathlib import Path

import numpy as np

from .waves import MeasureError

RECORD_COLUMNS = ("time", "phase_error", "q", "gain", "band", "vctrl", "vco_error", "locked")
SETTLE_WINDOW = 32
SETTLE_LIMIT = 0.5e-9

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
