"""Band and tuning figures of the ring oscillator's tuning table."""

from pathlib import Path

import numpy as np

from .waves import MeasureError

BANDS = 8
COLUMNS = ("band", "vctrl", "freq", "vmin", "vmax", "ring_v", "supply_a")


class TuningTable:
    """Frequencies on a grid of bands by control voltages.

    freq[b, i] is band b at vctrl[i], with vctrl rising. vmin, vmax and supply
    are the output's extremes and the supply current on the same grid.
    """

    def __init__(self, vctrl, freq, vmin, vmax, supply):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.freq = np.asarray(freq, dtype=float)
        self.vmin = np.asarray(vmin, dtype=float)
        self.vmax = np.asarray(vmax, dtype=float)
        self.supply = np.asarray(supply, dtype=float)
        if self.vctrl.size < 3 or np.any(np.diff(self.vctrl) <= 0):
            raise MeasureError("need at least three rising control voltages")
        if self.freq.shape != (BANDS, self.vctrl.size):
            raise MeasureError(f"frequency grid is {self.freq.shape}, not {BANDS} bands by {self.vctrl.size}")
        if not np.all(np.isfinite(self.freq)) or np.any(self.freq <= 0):
            raise MeasureError("a band did not oscillate or its frequency was not measured")

    def fmin(self):
        """Lowest frequency of the lowest band."""
        return float(self.freq[0].min())

    def fmax(self):
        """Highest frequency of the highest band."""
        return float(self.freq[-1].max())

    def overlaps(self):
        """f_top(b) / f_bottom(b+1) - 1 for b = 0 .. 6, tops at the highest vctrl."""
        return self.freq[:-1, -1] / self.freq[1:, 0] - 1.0

    def overlap_min(self):
        return float(self.overlaps().min())

    def tuning_ratios(self):
        return self.freq[:, -1] / self.freq[:, 0]

    def local_gain_ratios(self):
        """Kvco/f per volt of every band at each inner control voltage (central differences).

        Column i belongs to vctrl[i + 1].
        """
        span = self.vctrl[2:] - self.vctrl[:-2]
        return (self.freq[:, 2:] - self.freq[:, :-2]) / (span * self.freq[:, 1:-1])

    def gain_ratio(self):
        """Kvco/f per volt of every band at the middle control voltage."""
        if self.vctrl.size % 2 == 0:
            raise MeasureError("an odd number of control voltages is needed for a middle point")
        return self.local_gain_ratios()[:, self.vctrl.size // 2 - 1]


def read_tuning(path):
    """Read the bench's table: a header line, then one row per band and control voltage.

    Lines starting with # are notes and are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such tuning table")
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    if not lines or lines[0].split() != list(COLUMNS):
        raise MeasureError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row '{line.strip()}'") from None
        if len(values) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(values)} fields, not {len(COLUMNS)}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    bands = data[:, 0]
    if not np.array_equal(np.unique(bands), np.arange(BANDS)):
        raise MeasureError(f"{path}: bands present are {sorted(set(bands.astype(int)))}, not 0 to {BANDS - 1}")
    vctrl = np.unique(data[:, 1])
    grid = {name: np.full((BANDS, vctrl.size), np.nan) for name in COLUMNS[2:]}
    filled = np.zeros((BANDS, vctrl.size), dtype=bool)
    for row in data:
        band, column = int(row[0]), int(np.searchsorted(vctrl, row[1]))
        if filled[band, column]:
            raise MeasureError(f"{path}: band {band} at {row[1]} V appears twice")
        filled[band, column] = True
        for index, name in enumerate(COLUMNS[2:], start=2):
            grid[name][band, column] = row[index]
    if not filled.all():
        raise MeasureError(f"{path}: {np.count_nonzero(~filled)} band and voltage points missing")
    return TuningTable(vctrl, grid["freq"], grid["vmin"], grid["vmax"], -grid["supply_a"])
