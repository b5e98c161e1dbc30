"""Lock, divider count and correction figures of a closed-loop run."""

import numpy as np

from .waves import MeasureError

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
