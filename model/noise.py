#!/usr/bin/env python3
"""Linear loop and jitter budget from the characterization at one corner."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllmeas import params as paramfile  # noqa: E402
from pllmeas.waves import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
WINDOW = (0.55, 1.25)
CHANNELS = (500.1e6, 617.28e6, 799.9e6)
JITTER_CHANNELS = (500.1e6, 617.28e6)
JITTER_BAND = (10e3, 25e6)
WINDOW_PERIODS = 5
# mean |q| of (1 - z^-1)^2 applied to a residue uniform in [0, 1), in VCO periods
MEAN_ABS_Q = 7 / 12
SHARE_START_PERIODS = 3
SHARE_PERIODS = 1
# the tuning path's pole is fitted to the feed's phase over this span around the crossover
LAG_FIT = (0.3e6, 10e6)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2**squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Loop:
    """The sampled loop at one lock point; k is Kvco/f in 1/V, lag the tuning path's time constant."""

    icp: float
    k: float
    fvco: float
    fref: float
    cs: float
    c2: float
    r1: float
    c1: float
    r3: float
    c3: float
    share_ron: float
    window_cap: float = 0.0
    lag: float = 0.0

    # states: v(pump) on Cs, v(filt), v(zero), v(vctrl), divider edge time error, and with a lag
    # the control voltage as the ring's current follows it, v(tune)
    def matrices(self):
        size = 6 if self.lag > 0 else 5
        base = np.zeros((size, size))
        base[1, 1] = -(1 / self.r1 + 1 / self.r3) / self.c2
        base[1, 2] = 1 / (self.r1 * self.c2)
        base[1, 3] = 1 / (self.r3 * self.c2)
        base[2, 1] = 1 / (self.r1 * self.c1)
        base[2, 2] = -1 / (self.r1 * self.c1)
        base[3, 1] = 1 / (self.r3 * self.c3)
        base[3, 3] = -1 / (self.r3 * self.c3)
        if self.lag > 0:
            base[5, 3] = 1 / self.lag
            base[5, 5] = -1 / self.lag
            base[4, 5] = -self.k
        else:
            base[4, 3] = -self.k
        shared = base.copy()
        shared[0, 0] = -1 / (self.share_ron * self.cs)
        shared[0, 1] = 1 / (self.share_ron * self.cs)
        shared[1, 0] = 1 / (self.share_ron * self.c2)
        shared[1, 1] -= 1 / (self.share_ron * self.c2)
        return base, shared

    def cycle(self):
        """State transition over one reference period, and the input for one second of error.

        The detector's charge lands on Cs at the reference edge, share moves it to the filter
        from 3 to 4 VCO periods later, and the error is read at the next reference edge. The
        DAD's internal nodes are on the pump node while the pulse lands and leave with their
        share of it when the window closes, so Cs keeps only cs / (cs + window_cap) of the charge.
        """
        base, shared = self.matrices()
        tvco = 1 / self.fvco
        start, width = SHARE_START_PERIODS * tvco, SHARE_PERIODS * tvco
        rest = 1 / self.fref - start - width
        if rest <= 0:
            raise MeasureError("share does not fit in a reference period")
        phi = expm(base * rest) @ expm(shared * width) @ expm(base * start)
        charge = np.zeros(phi.shape[0])
        charge[0] = self.icp / (self.cs + self.window_cap)
        return phi, phi @ charge

    def open_loop(self, freqs):
        """Return ratio L at each frequency; L > 0 at low frequency means negative feedback."""
        phi, gamma = self.cycle()
        out = np.zeros(phi.shape[0])
        out[4] = 1.0
        result = []
        for freq in np.atleast_1d(freqs):
            z = np.exp(2j * np.pi * freq / self.fref)
            result.append(-out @ np.linalg.solve(z * np.eye(phi.shape[0]) - phi, gamma))
        return np.array(result)

    def closed_loop(self, freqs):
        gain = self.open_loop(freqs)
        return gain / (1 + gain), 1 / (1 + gain)

    def margins(self):
        """Crossover, phase margin and closed-loop -3 dB bandwidth."""
        freqs = np.logspace(3, math.log10(self.fref / 2), 1500)
        gain = self.open_loop(freqs)
        below = np.nonzero(np.abs(gain) < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise MeasureError("open-loop gain has no unity crossing below half the reference")
        index = below[0]
        crossover = _log_interp(1.0, np.abs(gain[index - 1:index + 1])[::-1], freqs[index - 1:index + 1][::-1])
        phase = np.degrees(np.angle(self.open_loop([crossover])[0]))
        margin = 180.0 + phase if phase < 0 else phase - 180.0
        closed = np.abs(gain / (1 + gain))
        peak = int(np.argmax(closed))
        low = np.nonzero(closed[peak:] < 1 / math.sqrt(2))[0]
        if low.size == 0:
            raise MeasureError("closed loop does not fall 3 dB below half the reference")
        index = peak + low[0]
        bandwidth = _log_interp(1 / math.sqrt(2), closed[index - 1:index + 1][::-1], freqs[index - 1:index + 1][::-1])
        return {"crossover": crossover, "pm_deg": margin, "bw": bandwidth}


def _log_interp(level, values, freqs):
    """Frequency where values (rising) reaches level, interpolated in log frequency."""
    values = np.asarray(values, dtype=float)
    if not values[0] <= level <= values[1]:
        raise MeasureError("interpolation outside its bracket")
    fraction = (level - values[0]) / (values[1] - values[0])
    return float(np.exp(np.log(freqs[0]) + fraction * (np.log(freqs[1]) - np.log(freqs[0]))))


# oscillator curves and lock points

def curves(params):
    """Tuning curve of each band as (vctrl, freq) arrays, vctrl rising."""
    rows = np.array(params.table("osc"))
    result = {}
    for band in np.unique(rows[:, 0]).astype(int):
        chosen = rows[rows[:, 0] == band]
        order = np.argsort(chosen[:, 1])
        vctrl, freq = chosen[order, 1], chosen[order, 2]
        if vctrl.size < 3 or np.any(np.diff(freq) <= 0):
            raise MeasureError(f"band {band}: tuning curve is short or not rising")
        result[band] = (vctrl, freq)
    return result


def gain_at(vctrl, freq, point):
    """Kvco/f in 1/V at point, from the log of the curve."""
    slope = np.gradient(np.log(freq), vctrl)
    return float(np.interp(point, vctrl, slope))


def feed_points(params, band):
    """The feed's measured rows of a band at each control voltage, inside LAG_FIT.

    Returns the voltages and, for each, its lowest-frequency row, to which the response is
    referred, and its rows inside LAG_FIT. Each must reach from a tenth of LAG_FIT's start to
    its end.
    """
    rows = np.array(params.table("feed_ac"))
    chosen = rows[rows[:, 0] == band]
    if chosen.size == 0:
        raise MeasureError(f"band {band}: no feed response")
    points = np.unique(chosen[:, 1])
    measured = []
    for point in points:
        at = chosen[chosen[:, 1] == point]
        at = at[np.argsort(at[:, 2])]
        inside = at[(at[:, 2] >= LAG_FIT[0]) & (at[:, 2] <= LAG_FIT[1])]
        if at[0, 2] > 0.1 * LAG_FIT[0] or at[-1, 2] < LAG_FIT[1] or inside.shape[0] < 3:
            raise MeasureError(f"band {band} at {point:.3f} V: feed response does not span "
                               f"{LAG_FIT[0] * 0.1:.3g} to {LAG_FIT[1]:.3g} Hz")
        measured.append((at[0], inside))
    return points, measured


def tuning_lag(params, band, vctrl):
    """Time constant of the tuning path in a band at vctrl, from the feed's measured response.

    At each measured control voltage a single pole is fitted to the phase of the ring current
    against vctrl, relative to its lowest frequency, by least squares of tan(-phase) = 2 pi f tau
    over LAG_FIT. Between the measured voltages tau is interpolated.
    """
    points, measured = feed_points(params, band)
    taus = []
    for point, (reference, inside) in zip(points, measured):
        phase = np.angle((inside[:, 3] + 1j * inside[:, 4]) / (reference[3] + 1j * reference[4]))
        if np.any(np.abs(phase) >= np.pi / 2):
            raise MeasureError(f"band {band} at {point:.3f} V: feed phase outside one pole's reach")
        omega = 2 * np.pi * inside[:, 2]
        tau = float(np.sum(omega * np.tan(-phase)) / np.sum(omega**2))
        if tau < 0:
            raise MeasureError(f"band {band} at {point:.3f} V: the feed's response leads")
        taus.append(tau)
    return float(np.interp(vctrl, points, taus))


def feed_input_cap(params, band, vctrl):
    """Capacitance that the feed's vctrl input adds to C3, from the measured input current.

    The median of Im(Y)/(2 pi f) over LAG_FIT at each measured control voltage, interpolated.
    """
    points, measured = feed_points(params, band)
    caps = []
    for point, (_, inside) in zip(points, measured):
        cap = float(np.median(inside[:, 6] / (2 * np.pi * inside[:, 2])))
        if cap < 0:
            raise MeasureError(f"band {band} at {point:.3f} V: the feed's input is not capacitive")
        caps.append(cap)
    return float(np.interp(vctrl, points, caps))


def lock_point(bands, target):
    """Band nearest the target at mid window, the lock voltage and k there."""
    middle = sum(WINDOW) / 2
    covering = [band for band, (vctrl, freq) in bands.items() if freq[0] <= target <= freq[-1]]
    if not covering:
        raise MeasureError(f"no band covers {target / 1e6:.2f} MHz")
    band = min(covering, key=lambda b: abs(np.log(np.interp(middle, *bands[b]) / target)))
    vctrl, freq = bands[band]
    point = float(np.interp(np.log(target), np.log(freq), vctrl))
    return band, point, gain_at(vctrl, freq, point)


def pump_current(params, point):
    """Mean of the up and down currents at code 16 at the given v(pump)."""
    rows = np.array(params.table("pump"))
    chosen = rows[rows[:, 0] == 16]
    if chosen.shape[0] < 2:
        raise MeasureError("no pump curve at code 16")
    chosen = chosen[np.argsort(chosen[:, 1])]
    up = np.interp(point, chosen[:, 1], chosen[:, 2])
    down = np.interp(point, chosen[:, 1], chosen[:, 3])
    return 0.5 * (up + down)


def window_cap(params):
    """The DAD's internal-node capacitance behind the pump switches."""
    return params.value("window_cap")


def loop_at(params, fvco, band, vctrl, k):
    return Loop(icp=pump_current(params, vctrl), k=k, fvco=fvco, fref=params.value("fref"),
                cs=params.value("cs"), c2=params.value("c2"), r1=params.value("r1"),
                c1=params.value("c1"), r3=params.value("r3"),
                c3=params.value("c3") + feed_input_cap(params, band, vctrl),
                share_ron=params.value("share_ron"), window_cap=window_cap(params),
                lag=tuning_lag(params, band, vctrl))


def loop_cases(params):
    """The three lock points, then the window's two ends."""
    bands = curves(params)
    cases = []
    for target in CHANNELS:
        band, vctrl, k = lock_point(bands, target)
        cases.append((f"{target / 1e6:.2f} MHz", band, vctrl, target, loop_at(params, target, band, vctrl, k)))
    return cases + window_cases(params)


def window_cases(params):
    """The worst bands at each end of the control window.

    Only bands whose end lies inside 500 to 800 MHz count. The one whose bandwidth is furthest
    from 2 MHz stands for that end, followed by the one with the least phase margin where that
    is another band, since the tuning lag differs between bands.
    """
    cases = []
    for end, name in zip(WINDOW, ("low", "high")):
        candidates = []
        for band, (vctrl, freq) in curves(params).items():
            fvco = float(np.interp(end, vctrl, freq))
            if 500e6 <= fvco <= 800e6:
                loop = loop_at(params, fvco, band, end, gain_at(vctrl, freq, end))
                figures = loop.margins()
                candidates.append((abs(math.log(figures["bw"] / 2e6)), figures["pm_deg"], band, fvco, loop))
        if not candidates:
            raise MeasureError(f"no band ends inside 500 to 800 MHz at {end} V")
        _, _, band, fvco, loop = max(candidates, key=lambda item: item[0])
        cases.append((f"window {name}", band, end, fvco, loop))
        _, _, other, fvco, loop = min(candidates, key=lambda item: item[1])
        if other != band:
            cases.append((f"window {name}, least margin", other, end, fvco, loop))
    return cases


# noise sources, each as a one-sided density at the output in s^2/Hz

def oscillator_density(params, fvco, freqs):
    """Free-running oscillator's edge-time density from the ring's ISF and the feed."""
    ring = _nearest(params.table("ring_noise"), fvco)
    isf = _nearest(params.table("isf"), fvco)
    phases = np.array(sorted({row[1] for row in ring}))
    isf = np.array(sorted(isf, key=lambda row: row[1]))
    sensitivity = np.interp(phases, isf[:, 1], isf[:, 2], period=1.0)
    white = np.zeros(phases.size)
    flicker = np.zeros((phases.size, np.size(freqs)))
    for index, phase in enumerate(phases):
        rows = np.array([row for row in ring if row[1] == phase])
        rows = rows[np.argsort(rows[:, 2])]
        white[index] = rows[-1, 3]
        density = np.exp(np.interp(np.log(freqs), np.log(rows[:, 2]), np.log(rows[:, 3])))
        flicker[index] = np.maximum(density - white[index], 0.0)
    nodes = 8
    omega = 2 * np.pi * np.asarray(freqs)
    ring_part = nodes * (np.mean(sensitivity**2 * white)
                         + np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0)**2) / omega**2

    gain = _nearest(params.table("feed_gain"), fvco)[0][1]
    feed = np.array(sorted(_nearest(params.table("feed_noise"), fvco), key=lambda row: row[1]))
    feed_density = np.exp(np.interp(np.log(freqs), np.log(feed[:, 1]), np.log(feed[:, 2])))
    feed_part = gain**2 * feed_density / (fvco**2 * omega**2)
    return ring_part, feed_part


def _nearest(rows, fvco):
    """Rows measured at the oscillator frequency nearest fvco (first column)."""
    measured = np.array(sorted({row[0] for row in rows}))
    chosen = measured[np.argmin(np.abs(np.log(measured / fvco)))]
    return [row for row in rows if row[0] == chosen]


def current_density(rows, freqs):
    rows = np.array(sorted(rows, key=lambda row: row[0]))
    return np.exp(np.interp(np.log(freqs), np.log(rows[:, 0]), np.log(rows[:, 1])))


def charge_density(current, on_time, icp, rate):
    """Time-error density of a noise current that reaches the pump node for on_time a cycle.

    Each cycle collects a charge of variance S/2 * on_time, which reads as an error of that
    charge over Icp; a white sequence at the reference rate has twice its variance over the rate.
    """
    return current * on_time / (icp**2 * rate)


def filter_density(loop, temp_c, freqs):
    """R1 and R3 thermal noise at vctrl through the tuning lag, and kT/C of each share, open loop."""
    kt = BOLTZMANN * (temp_c + 273.15)
    result = np.zeros(np.size(freqs))
    for freq_index, freq in enumerate(np.atleast_1d(freqs)):
        s = 2j * np.pi * freq
        # nodes filt, zero, vctrl; a unit source in series with R1, then with R3
        admittance = np.array([
            [s * loop.c2 + 1 / loop.r1 + 1 / loop.r3, -1 / loop.r1, -1 / loop.r3],
            [-1 / loop.r1, s * loop.c1 + 1 / loop.r1, 0],
            [-1 / loop.r3, 0, s * loop.c3 + 1 / loop.r3]])
        total = 0.0
        for resistor, drive in ((loop.r1, [-1 / loop.r1, 1 / loop.r1, 0]), (loop.r3, [-1 / loop.r3, 0, 1 / loop.r3])):
            vctrl = np.linalg.solve(admittance, np.array(drive, dtype=complex))[2]
            total += 4 * kt * resistor * abs(vctrl * loop.k / (s * (1 + s * loop.lag)))**2
        result[freq_index] = total
    series = loop.cs * loop.c2 / (loop.cs + loop.c2)
    share = 2 * kt * series / (loop.icp**2 * loop.fref)
    return result, share


def record_density(path, freqs):
    """Output time-error density from the model's per-cycle record (residual quantization).

    The record's header names its columns. vco_error is the oscillator's own excess phase in
    seconds, so only the locked part is used, less its straight-line trend.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("#").split() if lines else []
    if "vco_error" not in names or "locked" not in names or "time" not in names:
        raise MeasureError(f"{path}: header names no time, vco_error and locked columns")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    locked = data[:, names.index("locked")] > 0.5
    if np.count_nonzero(locked) < 256:
        raise MeasureError(f"{path}: fewer than 256 locked cycles")
    time = data[locked, names.index("time")]
    error = data[locked, names.index("vco_error")]
    # the record leaves phase_error undefined before the first edges, but what is used must be finite
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise MeasureError(f"{path}: locked rows with a time or vco_error that is not finite")
    error = error - np.polyval(np.polyfit(time, error, 1), time)
    return periodogram(error, 1 / float(np.median(np.diff(time))), freqs)


def periodogram(samples, rate, freqs):
    """One-sided density of samples by Welch's method (Hann, half overlap), read at freqs."""
    samples = np.asarray(samples, dtype=float) - np.mean(samples)
    length = 1 << int(math.floor(math.log2(max(samples.size // 4, 64))))
    length = min(length, samples.size)
    window = np.hanning(length)
    starts = range(0, samples.size - length + 1, length // 2)
    spectra = [np.abs(np.fft.rfft(window * (samples[start:start + length] - np.mean(samples[start:start + length]))))**2
               for start in starts]
    density = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window**2))
    density[0] = density[1]
    grid = np.fft.rfftfreq(length, 1 / rate)
    return np.interp(freqs, grid, density)


def integrate(freqs, density, band=JITTER_BAND):
    """rms of a one-sided density over band, trapezoids on the given grid."""
    freqs = np.asarray(freqs)
    inside = (freqs >= band[0] * (1 - 1e-9)) & (freqs <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two frequencies inside the integration band")
    return math.sqrt(float(np.trapezoid(density[inside], freqs[inside])))


def budget(params, fvco, record=None, points=400):
    """rms jitter of each source at one channel, in seconds."""
    bands = curves(params)
    band, vctrl, k = lock_point(bands, fvco)
    loop = loop_at(params, fvco, band, vctrl, k)
    freqs = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), points)
    through, error = loop.closed_loop(freqs)
    tvco = 1 / fvco
    rate = loop.fref

    ring, feed = oscillator_density(params, fvco, freqs)
    # Both pump halves are on for the reset pulse and one of them for |q| periods more; the noise
    # of both is charged to the whole of that time, so this term errs high.
    pump_on = params.value("pump_on") + MEAN_ABS_Q * tvco
    pump = charge_density(current_density(params.table("pump_noise"), freqs), pump_on, loop.icp, rate)
    dad = charge_density(current_density(params.table("dad_noise"), freqs), WINDOW_PERIODS * tvco, loop.icp, rate)
    resistors, share = filter_density(loop, params.value("temp"), freqs)
    reference = 2 * params.value("ref_jitter")**2 / rate
    divider = 2 * params.value("divider_jitter")**2 / rate
    sources = {
        "osc_ring": ring * np.abs(error)**2,
        "osc_feed": feed * np.abs(error)**2,
        "pump": pump * np.abs(through)**2,
        "dad": dad * np.abs(through)**2,
        "filter": resistors * np.abs(error)**2 + share * np.abs(through)**2,
        "reference": reference * np.abs(through)**2,
        "divider": divider * np.abs(through)**2,
    }
    result = {name: integrate(freqs, density) for name, density in sources.items()}
    if record is not None:
        result["quantization"] = integrate(freqs, record_density(record, freqs))
    result["total"] = math.sqrt(sum(value**2 for value in result.values()))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file from the characterization")
    parser.add_argument("--record", action="append", default=[], metavar="MHZ=FILE",
                        help="model's per-cycle record at a jitter channel, for example 617.28=run/rec.txt")
    parser.add_argument("--jitter-only", action="store_true",
                        help="print the jitter budget alone, once the loop figures have been printed")
    args = parser.parse_args(argv)
    params = paramfile.read(args.params)
    records = {}
    for item in args.record:
        channel, _, path = item.partition("=")
        records[float(channel) * 1e6] = path

    for name, band, vctrl, fvco, loop in ([] if args.jitter_only else loop_cases(params)):
        figures = loop.margins()
        print(f"# {name}: band {band}, vctrl {vctrl:.3f} V, {fvco / 1e6:.2f} MHz, "
              f"icp {loop.icp * 1e6:.1f} uA, k {loop.k:.3f} /V, tuning lag {loop.lag * 1e9:.2f} ns")
        print(f"bw_mhz = {figures['bw'] / 1e6:.3f}")
        print(f"pm_deg = {figures['pm_deg']:.2f}")
        print(f"crossover_mhz = {figures['crossover'] / 1e6:.3f}")

    print("# jitter, 10 kHz to 25 MHz, estimate from simulated sensitivities and device noise")
    for fvco in JITTER_CHANNELS:
        record = next((path for channel, path in records.items() if abs(channel - fvco) < 1e3), None)
        parts = budget(params, fvco, record)
        tag = f"{fvco / 1e6:.0f}"
        for name, value in parts.items():
            if name != "total":
                print(f"jitter_{name}_{tag}_ps = {value * 1e12:.3f}")
        # Without the model's record the sum lacks the quantization term, so it must not be
        # printed under the row's name.
        name = "jitter_ps" if record is not None else f"jitter_devices_{tag}_ps"
        print(f"{name} = {parts['total'] * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise budget failed: {error}")
