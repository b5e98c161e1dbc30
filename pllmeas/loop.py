"""Lock, divider count, correction, share clearance and model figures of a closed-loop run."""

import re
from pathlib import Path

import numpy as np

from .waves import MeasureError, crossings

LOCK_WINDOW = 32
MEAN_DRIFT_S = 0.2e-9
MEAN_OFFSET_S = 1.0e-9


def time_errors(ref_edges, div_edges, ref_period):
    """Divider-minus-reference time error at every reference edge, and the slips.

    Each reference edge is paired with the divider edges that lie within half a
    reference period of it. A reference edge with none or with two is a slip,
    and its error is NaN.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size < 2 or div.size < 2:
        raise MeasureError("fewer than two reference or divider edges")
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    errors = np.full(ref.size, np.nan)
    slips = np.zeros(ref.size, dtype=bool)
    for index, edge in enumerate(ref):
        near = div[np.abs(div - edge) < ref_period / 2]
        if near.size == 1:
            errors[index] = near[0] - edge
        else:
            slips[index] = True
    return errors, slips


def lock_state(ref_edges, div_edges, ref_period, window=LOCK_WINDOW):
    """The lock criterion over the last two windows of reference cycles.

    Locked means no slip in the last 2*window reference cycles, the mean time
    error of the last window within MEAN_DRIFT_S of the window before, and
    within MEAN_OFFSET_S of zero.
    """
    errors, slips = time_errors(ref_edges, div_edges, ref_period)
    if errors.size < 2 * window:
        raise MeasureError(f"{errors.size} reference cycles, the criterion needs {2 * window}")
    tail_errors, tail_slips = errors[-2 * window:], slips[-2 * window:]
    state = {"slips": int(np.count_nonzero(tail_slips)), "mean_last": np.nan, "mean_before": np.nan}
    if state["slips"] == 0:
        state["mean_before"] = float(np.mean(tail_errors[:window]))
        state["mean_last"] = float(np.mean(tail_errors[window:]))
    state["locked"] = int(state["slips"] == 0
                          and abs(state["mean_last"] - state["mean_before"]) <= MEAN_DRIFT_S
                          and abs(state["mean_last"]) <= MEAN_OFFSET_S)
    return state


def count_errors(vco_edges, div_edges, moduli):
    """Divider periods whose count of VCO edges differs from the modulus applied.

    moduli[k] is the modulus that applies to the period from div_edges[k] to
    div_edges[k + 1]. A VCO edge is counted in a period when it lies after the
    period's first divider edge and at or before its second, so the retiming
    delay cancels.
    """
    vco = np.asarray(vco_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    moduli = np.asarray(moduli)
    if div.size < 2:
        raise MeasureError("fewer than two divider edges")
    if moduli.size != div.size - 1:
        raise MeasureError(f"{moduli.size} moduli for {div.size - 1} divider periods")
    if vco.size == 0 or vco[0] > div[0] or vco[-1] < div[-1]:
        raise MeasureError("the VCO edges do not span the divider periods")
    counts = np.searchsorted(vco, div[1:], side="right") - np.searchsorted(vco, div[:-1], side="right")
    return int(np.count_nonzero(counts != moduli)), counts


def correction_sign(time_error, charge):
    """1 when the filter's charge moves to undo the divider's time error.

    A late divider edge (positive error) must raise the oscillator's
    frequency, so it needs positive charge into the filter, and an early one
    negative charge.
    """
    if not np.isfinite(time_error) or not np.isfinite(charge):
        raise MeasureError("time error or charge is not finite")
    if time_error == 0 or charge == 0:
        raise MeasureError("a zero time error or charge has no sign")
    return int(np.sign(time_error) == np.sign(charge))


def changes_in_windows(changes, win_rises, win_falls, guard=0.3e-9):
    """Code changes that fall inside a DAD window or within guard after it closes.

    Each window runs from a rising edge of win to the next falling edge. A run
    that ends with win high closes that window at the last change.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    rises = np.asarray(win_rises, dtype=float)
    falls = np.asarray(win_falls, dtype=float)
    if rises.size == 0:
        raise MeasureError("no DAD window opened")
    inside = 0
    for rise in rises:
        later = falls[falls > rise]
        close = (later[0] if later.size else np.inf) + guard
        inside += int(np.count_nonzero((changes >= rise) & (changes <= close)))
    return inside


def read_latency(path):
    """DIVIDER_LATENCY from the logic's package file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = re.findall(r"DIVIDER_LATENCY\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} definitions of DIVIDER_LATENCY, expected one")
    latency = int(found[0])
    if latency < 1:
        raise MeasureError(f"{path}: DIVIDER_LATENCY {latency} is below 1")
    return latency


def printed_values(text, name):
    """Every value that an ngspice log prints as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasureError(f"no value printed for {name}")
    try:
        numbers = [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"{name} printed as {found}, not a number") from None
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{name} is not finite")
    return numbers


def band_for(target, mid_frequency, bands=8):
    """The band whose mid-window frequency lies nearest the target, by bisection.

    Frequencies rise with the band code. mid_frequency(band) is called only for the bands the
    bisection visits.
    """
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mid_frequency(middle) > target:
            high = middle
        else:
            low = middle
    return min((low, high), key=lambda code: abs(np.log(mid_frequency(code) / target)))


def lock_point(points, curve, target):
    """Control voltage for the target frequency on a tuning curve, interpolated in log frequency."""
    points = np.asarray(points, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if points.size != curve.size or points.size < 2:
        raise MeasureError("tuning curve and its control voltages differ in length")
    if np.any(np.diff(curve) <= 0) or np.any(np.diff(points) <= 0):
        raise MeasureError("the tuning curve does not rise with the control voltage")
    if not curve[0] < target < curve[-1]:
        raise MeasureError(f"the curve tunes {curve[0]/1e6:.1f} to {curve[-1]/1e6:.1f} MHz, not across {target/1e6:.2f} MHz")
    return float(np.interp(np.log(target), np.log(curve), points))


def curve_gain(points, curve, at):
    """Slope of a tuning curve at a control voltage, taken on its straight segments as the loop
    model and the behavioural oscillator interpolate it."""
    points = np.asarray(points, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if points.size != curve.size or points.size < 2 or np.any(np.diff(points) <= 0):
        raise MeasureError("a tuning curve needs two or more rising control voltages")
    if not points[0] <= at <= points[-1]:
        raise MeasureError(f"{at:.3f} V lies outside the curve's {points[0]:.3f} to {points[-1]:.3f} V")
    segment = min(int(np.searchsorted(points, at, side="right")) - 1, points.size - 2)
    return float((curve[segment + 1] - curve[segment]) / (points[segment + 1] - points[segment]))


def moduli_at(time, bits, edges, vdd):
    """The modulus on p[4:0] just before each edge; bits are the waveforms p4 first."""
    time = np.asarray(time, dtype=float)
    result = []
    for edge in edges:
        index = max(int(np.searchsorted(time, edge)) - 1, 0)
        word = 0
        for bit in bits:
            level = bit[index] / vdd
            if 0.2 < level < 0.8:
                raise MeasureError(f"a modulus bit at {level * vdd:.2f} V at a divider edge")
            word = 2 * word + int(level > 0.5)
        result.append(word)
    return np.array(result, dtype=int)


def stored_charge(run, capacitors, start, stop):
    """Charge that the filter's capacitors gained between two times, sum of C times dV."""
    time = run["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("charge interval outside the run")
    first, last = np.searchsorted(time, start), np.searchsorted(time, stop)
    return float(sum(capacitance * (run[node][last] - run[node][first]) for node, capacitance in capacitors.items()))


def high_intervals(time, value, level):
    """(start, stop) of every interval where value is above level; open ends at the record's ends."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    starts = list(rises)
    stops = list(falls)
    if value[0] >= level:
        starts.insert(0, time[0])
    if value[-1] >= level:
        stops.append(time[-1])
    if len(starts) != len(stops) or np.any(np.asarray(stops) < np.asarray(starts)):
        raise MeasureError("rising and falling edges do not alternate")
    return np.column_stack([starts, stops]) if starts else np.zeros((0, 2))


def share_clearance(share, currents, after=-np.inf):
    """Smallest time between a share interval and any current interval.

    share and currents are arrays of (start, stop). Only share intervals that start at or after
    the given time count. An overlap gives a negative clearance, minus the shorter of the two
    ways out of it.
    """
    share = np.asarray(share, dtype=float).reshape(-1, 2)
    currents = np.asarray(currents, dtype=float).reshape(-1, 2)
    share = share[share[:, 0] >= after]
    if share.shape[0] == 0:
        raise MeasureError("no share interval to judge")
    if currents.shape[0] == 0:
        raise MeasureError("no pump or DAD current in the record")
    gaps = np.maximum(currents[None, :, 0] - share[:, None, 1], share[:, None, 0] - currents[None, :, 1])
    return float(np.min(gaps))


def mean_error_at(times, errors, at, half_width):
    """Mean time error of the cycles whose times lie within half_width of at."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    chosen = errors[(np.abs(times - at) <= half_width) & np.isfinite(errors)]
    if chosen.size == 0:
        raise MeasureError(f"no cycle within {half_width * 1e9:.0f} ns of {at * 1e6:.2f} us")
    return float(np.mean(chosen))


def step_response(ref_edges, div_edges, ref_period):
    """(time after the step, time error) of a run, timed from its first reference edge."""
    errors, _ = time_errors(ref_edges, div_edges, ref_period)
    ref = np.asarray(ref_edges, dtype=float)
    return ref - ref[0], errors


AGREEMENT_TIMES = (0.25e-6, 0.5e-6, 1.0e-6)
AGREEMENT_HALF_WIDTH = 80e-9


def step_means(times, errors, points=AGREEMENT_TIMES, half_width=AGREEMENT_HALF_WIDTH):
    """(time, mean time error) of a step response at each of the points."""
    return [(at, mean_error_at(times, errors, at, half_width)) for at in points]


def model_error_pct(model, transistors, initial_error, times=AGREEMENT_TIMES, half_width=AGREEMENT_HALF_WIDTH):
    """Worst difference of the mean phase error, model against transistors, in % of the step.

    model and transistors are (times after the step, time errors) of the same phase step. The
    mean of each is taken over the cycles within half_width of every point in times.
    """
    if not np.isfinite(initial_error) or initial_error == 0:
        raise MeasureError("the initial error must be finite and not zero")
    pairs = zip(step_means(*model, times, half_width), step_means(*transistors, times, half_width))
    return max(abs(ours - theirs) / abs(initial_error) * 100 for (_, ours), (_, theirs) in pairs)


def first_regular_edge(rises, period, after=-np.inf, tolerance=0.15):
    """The first divider edge after the given time between two periods of the nominal length.

    An edge that ends an irregular period still carries the retiming outputs of that period, so
    the periods on both sides must lie within tolerance of period.
    """
    rises = np.asarray(rises, dtype=float)
    if period <= 0:
        raise MeasureError("the nominal period must be positive")
    regular = np.abs(np.diff(rises) - period) <= tolerance * period
    both = np.nonzero((rises[1:-1] > after) & regular[:-1] & regular[1:])[0]
    if both.size == 0:
        raise MeasureError("no divider edge between two periods of the nominal length")
    return float(rises[both[0] + 1])


def start_edge(rises, predicted, period, tolerance):
    """The recorded divider edge at a predicted start of the run.

    It must lie within tolerance of the prediction and no earlier than the first edge between two
    periods of the nominal length, so that the run starts after the power-up periods.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        raise MeasureError("no divider edge in the record")
    nearest = float(rises[np.argmin(np.abs(rises - predicted))])
    if abs(nearest - predicted) > tolerance:
        raise MeasureError(f"the start edge came {(nearest - predicted) * 1e12:.0f} ps from its prediction")
    if nearest < first_regular_edge(rises, period):
        raise MeasureError("the start edge lies among the power-up periods")
    return nearest


def divider_delay(vco_edges, div_edges):
    """Median delay of the divider's edges from the VCO crossing before each, either direction."""
    vco = np.sort(np.asarray(vco_edges, dtype=float))
    div = np.asarray(div_edges, dtype=float)
    index = np.searchsorted(vco, div) - 1
    if div.size == 0 or np.any(index < 0):
        raise MeasureError("a divider edge with no VCO crossing before it")
    return float(np.median(div - vco[index]))


def current_intervals(run, vdd, names):
    """High intervals of every pump and DAD control signal, in one array."""
    parts = [high_intervals(run["time"], run[name], vdd / 2) for name in names]
    return np.concatenate(parts) if parts else np.zeros((0, 2))


def transistor_figures(run, vdd, ref_period, reset_until, latency, capacitors, codes, modulus, correction_cycles,
                       quiet_before):
    """Count, correction and code-hold figures of the transistor run.

    run holds time, ref, div, the VCO outputs outp and outn, win, the modulus bits and DAD codes
    by name, and the nodes named in capacitors.
    """
    t = run["time"]
    ref_edges = crossings(t, run["ref"], vdd / 2)
    div_edges = crossings(t, run["div"], vdd / 2)
    difference = run["outp"] - run["outn"]
    vco_rises = crossings(t, difference, 0.0)
    vco_edges = np.sort(np.concatenate([vco_rises, crossings(t, difference, 0.0, rising=False)]))

    # period j, from div edge j to j+1, runs at the modulus read at edge j - L + 1
    # only periods that the VCO edges span: the run may end just after a divider edge
    offset = latency - 1
    first = int(np.argmax(div_edges > reset_until)) + offset
    last = int(np.searchsorted(div_edges, vco_rises[-1], side="right"))
    if last - first < 2:
        raise MeasureError("fewer than two divider periods after reset")
    moduli = moduli_at(t, [run[name] for name in modulus], div_edges, vdd)
    applied = moduli[first - offset:last - 1 - offset]
    errors_count, _ = count_errors(vco_rises, div_edges[first:last], applied)

    errors, _ = time_errors(ref_edges, div_edges, ref_period)
    finite = np.nonzero(np.isfinite(errors))[0]
    if finite.size == 0 or ref_edges.size <= correction_cycles:
        raise MeasureError("no paired reference and divider edges for the correction")
    # the run starts quiet, so the first point may fall on its start
    start = max(ref_edges[0] - quiet_before, t[0])
    charge = stored_charge(run, capacitors, start, ref_edges[correction_cycles] - quiet_before)

    after_reset = t > reset_until
    changes = np.concatenate([crossings(t[after_reset], run[name][after_reset], vdd / 2, rising)
                              for name in codes for rising in (True, False)])
    win_rises = crossings(t, run["win"], vdd / 2)
    win_falls = crossings(t, run["win"], vdd / 2, rising=False)
    return {
        "count_errors": errors_count,
        "periods_counted": applied.size,
        "initial_error": errors[finite[0]],
        "correction_sign": correction_sign(errors[finite[0]], charge),
        "correction_charge": charge,
        "divider_delay": divider_delay(vco_edges, div_edges),
        "code_changes_in_window": changes_in_windows(changes, win_rises, win_falls),
        "code_changes": changes.size,
        "ref_edges": ref_edges,
        "div_edges": div_edges,
    }
