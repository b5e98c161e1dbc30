"""The loop model's parameter file: one record a line, a key and its numbers."""

import math
from pathlib import Path

from .waves import MeasureError

# key: number of values on each of its lines; tables repeat their key
FIELDS = {
    "corner": 0, "vdd": 1, "temp": 1, "fref": 1,
    "osc": 3, "feed_ac": 7,
    "pump": 4, "pump_sample": 5,
    "dad": 3, "dad_offset": 1, "dad_gain": 2,
    "cmp_offset": 1, "cmp_step": 1,
    "cs": 1, "r1": 1, "c1": 1, "c2": 1, "r3": 1, "c3": 1, "share_ron": 1,
    "qres": 2, "window_cap": 1, "window_charge": 2,
    "isf": 3, "ring_noise": 4, "feed_gain": 2, "feed_noise": 3,
    "pump_noise": 2, "pump_on": 1, "dad_noise": 2,
    "ref_jitter": 1, "divider_jitter": 1,
    "vmid": 1, "hold_ron": 1, "share_delay": 1, "pfd_reset_delay": 1, "divider_delay": 1,
}
NAMED = {"hold_ron": ("filt", "zero", "vctrl")}
SCALARS = {key for key, count in FIELDS.items() if count == 1} - set(NAMED)


class Params(dict):
    """Key to a list of rows (tuples of floats); 'corner' maps to its name."""

    def value(self, key):
        rows = self.table(key)
        if len(rows) != 1:
            raise MeasureError(f"{key} is given {len(rows)} times, not once")
        return rows[0][0]

    def table(self, key):
        if key not in self or not self[key]:
            raise MeasureError(f"parameter file has no {key}")
        return self[key]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    params = Params()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key not in FIELDS:
            raise MeasureError(f"{path}:{number}: unknown key {key}")
        if key == "corner":
            if len(rest) != 1:
                raise MeasureError(f"{path}:{number}: corner takes one name")
            params["corner"] = rest[0]
            continue
        if key in NAMED:
            if not rest or rest[0] not in NAMED[key]:
                raise MeasureError(f"{path}:{number}: {key} needs one of {', '.join(NAMED[key])} first")
            rest = rest[1:]
        if len(rest) != FIELDS[key]:
            raise MeasureError(f"{path}:{number}: {key} takes {FIELDS[key]} values, not {len(rest)}")
        try:
            row = tuple(float(word) for word in rest)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {key} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: {key} is not finite")
        if key in NAMED:
            key = f"{key}_{words[1]}"
        params.setdefault(key, []).append(row)
    for key in SCALARS & params.keys():
        params.value(key)
    return params


def line(key, *values):
    name = []
    if key in NAMED and values and values[0] in NAMED[key]:
        name, values = [values[0]], values[1:]
    if key not in FIELDS or len(values) != FIELDS[key] or (key in NAMED and not name):
        raise MeasureError(f"{key} with {len(values)} values is not a parameter record")
    return " ".join([key] + name + [f"{value:.6g}" for value in values])
