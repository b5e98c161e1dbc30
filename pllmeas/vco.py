"""Figures of the ring oscillator benches: tuning table, start-up and feed noise."""

from pathlib import Path

import numpy as np

from .waves import MeasureError, crossings, frequency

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
        """Kvco/f per volt of every band at each inner control voltage.

        The slope is the three-point difference for uneven spacing, which is the plain central
        difference on an even grid and exact for a parabola. Column i belongs to vctrl[i + 1].
        """
        below = self.vctrl[1:-1] - self.vctrl[:-2]
        above = self.vctrl[2:] - self.vctrl[1:-1]
        lower, middle, upper = self.freq[:, :-2], self.freq[:, 1:-1], self.freq[:, 2:]
        slope = (
            -above / (below * (below + above)) * lower
            + (above - below) / (below * above) * middle
            + below / (above * (below + above)) * upper
        )
        return slope / middle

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


# start-up bench

CASE_COLUMNS = ("name", "start", "stop", "band")
SWING_FRACTION = 0.25
TAIL = 20e-9


def read_cases(path):
    """The start-up bench's windows: one (name, start, stop, band) a line after a header."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such case list")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != CASE_COLUMNS:
        raise MeasureError(f"{path}: header is not {' '.join(CASE_COLUMNS)}")
    cases = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(CASE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(CASE_COLUMNS)}")
        try:
            start, stop, band = float(fields[1]), float(fields[2]), int(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable case '{' '.join(fields)}'") from None
        if not stop > start or not 0 <= band < BANDS:
            raise MeasureError(f"{path}:{number}: window {start:g} to {stop:g} s in band {band}")
        cases.append((fields[0], start, stop, band))
    if not cases:
        raise MeasureError(f"{path}: no cases")
    return cases


def _window(time, start, stop, slack=1e-12):
    inside = (time >= start) & (time <= stop + slack)
    if time[0] > start + slack or time[-1] < stop - slack or np.count_nonzero(inside) < 10:
        raise MeasureError(f"waveform does not cover {start:g} to {stop:g} s")
    return inside


def ring_runs(time, outp, outn, start, stop, vdd, tail=TAIL):
    """True when both ring outputs swing by a quarter of vdd and cross at least three times
    in the last tail seconds of the window (or the whole window, if shorter).

    Three crossings in 20 ns still pass the slowest band at ss (about 250 MHz).
    """
    time = np.asarray(time, dtype=float)
    inside = _window(time, max(start, stop - tail), stop)
    outp = np.asarray(outp, dtype=float)[inside]
    outn = np.asarray(outn, dtype=float)[inside]
    swing = min(np.ptp(outp), np.ptp(outn))
    edges = crossings(time[inside], outp - outn, 0.0)
    return bool(swing >= SWING_FRACTION * vdd and edges.size >= 3)


def start_time(time, outp, outn, vdd, stop):
    """First rising edge of outp - outn through a quarter of vdd, provided the ring
    still runs at stop."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    inside = _window(time, time[0], stop)
    edges = crossings(time[inside], difference[inside], SWING_FRACTION * vdd)
    if edges.size == 0 or not ring_runs(time, outp, outn, time[0], stop, vdd):
        raise MeasureError(f"the ring does not run by {stop:g} s")
    return float(edges[0])


def window_frequency(time, outp, outn, start, stop, tail=TAIL):
    """Mean frequency over the last tail seconds of a window."""
    time = np.asarray(time, dtype=float)
    inside = _window(time, stop - tail, stop)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    return frequency(time[inside], difference[inside], 0.0)


# feed noise

def loop_rejection(freq, crossover):
    """|1 / (1 + G)| of the loop as the ring sees it.

    G has two integrators, a zero at crossover/6 and poles at 6 and 12 times
    crossover, scaled to unity gain at crossover.
    """
    omega_c = 2 * np.pi * crossover

    def open_loop(s):
        return (1 + s / (omega_c / 6)) / (s**2 * (1 + s / (6 * omega_c)) * (1 + s / (12 * omega_c)))

    gain = 1 / abs(open_loop(1j * omega_c))
    s = 1j * 2 * np.pi * np.asarray(freq, dtype=float)
    return np.abs(1 / (1 + gain * open_loop(s)))


def feed_jitter(freq, noise, kfi, carrier, crossover, low=1e4, high=25e6):
    """RMS jitter in seconds from a feed current noise (A/rtHz, one-sided) at freq.

    The ring turns current into frequency with kfi (Hz/A), so its phase noise is
    (kfi * noise / f)^2 rad^2/Hz before the loop removes its low-frequency part.
    """
    freq = np.asarray(freq, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if freq.shape != noise.shape or freq.size < 2:
        raise MeasureError("noise spectrum and frequencies differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or np.any(noise <= 0) or not np.all(np.isfinite(noise)):
        raise MeasureError("frequencies must rise and noise must be positive and finite")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    if kfi <= 0 or carrier <= 0 or crossover <= 0:
        raise MeasureError("gain, carrier and crossover must be positive")
    grid = np.logspace(np.log10(low), np.log10(high), 4000)
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(noise)))
    phase = (kfi * density / grid) ** 2 * loop_rejection(grid, crossover) ** 2
    return float(np.sqrt(np.trapezoid(phase, grid)) / (2 * np.pi * carrier))


def read_feed_point(path):
    """Carrier (Hz) and Kvco (Hz/V) from the noise bench's two runs either side of its point.

    Each line is: side, vctrl, frequency, ring voltage.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such operating point file")
    rows = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            side, values = fields[0], [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if side not in ("low", "high") or len(values) != 3 or side in rows:
            raise MeasureError(f"{path}:{number}: expected one low and one high line of three numbers")
        rows[side] = values
    if set(rows) != {"low", "high"}:
        raise MeasureError(f"{path}: needs a low and a high line")
    (v_low, f_low, _), (v_high, f_high, _) = rows["low"], rows["high"]
    if f_low <= 0 or f_high <= f_low or v_high <= v_low:
        raise MeasureError(f"{path}: frequencies {f_low:g} and {f_high:g} Hz do not rise with vctrl")
    return (f_low + f_high) / 2, (f_high - f_low) / (v_high - v_low)
