"""DAD window deck: charge of the switched internal nodes against the pump node's swing."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllmeas import modelrun, waves  # noqa: E402

TVCO = 1 / 617.28e6
OPENS = 10e-9
CLOSES = OPENS + 5 * TVCO
PULSE = 1e-9
SWINGS = (-0.1, -0.05, 0.0, 0.05, 0.1)
CLOSED_SWINGS = (-0.1, 0.0, 0.1)
STOP = CLOSES + 5e-9
# q = 0 as the logic gives it: arrays 1 and 4 carry 63 - 32
CODES = (31, 32, 32, 31)
GAIN_CODE = 16
SAVED = ["v(pump)", "i(vpump)", "v(win)"]


def pump_points(vlock, swing):
    """The pump node held at vlock, moved by swing over one pulse while the window is open and
    brought back after it has closed.

    The DAD's switches follow win through five gates, so they finish closing about 0.8 ns after
    it falls, and the node is held until then.
    """
    moves = OPENS + 2.5 * TVCO
    returns = CLOSES + 2e-9
    points = [(0, vlock), (moves, vlock), (moves + PULSE, vlock + swing), (returns, vlock + swing),
              (returns + TVCO, vlock)]
    return " ".join(f"{at * 1e12:.1f}p {level:.5f}" for at, level in points)


def window_points(vdd, open_window):
    if not open_window:
        return f"0 0 {STOP * 1e12:.1f}p 0"
    points = [(0, 0), (OPENS, 0), (OPENS + 60e-12, vdd), (CLOSES, vdd), (CLOSES + 60e-12, 0)]
    return " ".join(f"{at * 1e12:.1f}p {level:.4f}" for at, level in points)


def deck(bench, vlock):
    from characterize import static_bits

    codes = {}
    lines = [
        bench.place("bias", "bias", iref_cp="iref_cp", iref_dad="iref_dad", iref_vco="iref_vco", vmid="vmid"),
        "rload_cp vdd iref_cp 80k",
        "rload_vco vdd iref_vco 80k",
    ]
    for array, code in enumerate(CODES, 1):
        names = [f"d{array}_{bit}" for bit in range(5, -1, -1)]
        codes.update({name: name for name in names})
        lines += static_bits(code, names, bench.vdd)
    gain = [f"g{bit}" for bit in range(4, -1, -1)]
    lines += static_bits(GAIN_CODE, gain, bench.vdd)
    lines += [
        bench.place("dad", "dad", win="win", pump="pump", iref="iref_dad", **codes, **{name: name for name in gain}),
        "* window through a kit buffer, as the core's gate drives it",
        f"vwin win_src 0 dc {bench.vdd:.4f} pwl(0 0)",
        "xwin win_src vss vss vdd vdd win sky130_fd_sc_hd__buf_2",
        "cwin win vss 10f",
        f"vpump pump 0 dc {vlock:.4f} pwl(0 {vlock:.4f})",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "op",
        "let open_current = i(vpump)",
        "print open_current",
        "alter vwin dc = 0",
        "op",
        "let shut_current = i(vpump)",
        "print shut_current",
    ]
    runs = [(True, swing) for swing in SWINGS] + [(False, swing) for swing in CLOSED_SWINGS]
    for index, (open_window, swing) in enumerate(runs):
        lines += [f"alter @vwin[pwl] = [ {window_points(bench.vdd, open_window)} ]",
                  f"alter @vpump[pwl] = [ {pump_points(vlock, swing)} ]",
                  f"tran 10p {STOP:.4e} 0 20p",
                  f"wrdata swing{index}.data {' '.join(SAVED)}",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines), runs


def measure(bench, vlock):
    """window_cap and the window edges' charge (opening, closing) into the pump node at vlock.

    bench is the characterization's Bench. Every run starts from its own operating point with
    the window shut, so the dump servo rests at the pump node as it does between windows.
    """
    body, runs = deck(bench, vlock)
    text = bench.run("swing", body, kit_cells=True)
    open_current = printed(text, "open_current")
    shut_current = printed(text, "shut_current")
    opened, shut = {}, {}
    edges = None
    for index, (open_window, swing) in enumerate(runs):
        wave = waves.read_wrdata(bench.folder / f"swing{index}.data", ["pump", "current", "win"])
        if open_window:
            opened[swing] = wave
            rises = waves.crossings(wave["time"], wave["win"], bench.vdd / 2)
            falls = waves.crossings(wave["time"], wave["win"], bench.vdd / 2, rising=False)
            if rises.size != 1 or falls.size != 1:
                raise waves.MeasureError(f"swing{index}: the window gave {rises.size} openings and {falls.size} closings")
            edges = (rises[0], falls[0])
        else:
            shut[swing] = wave
    return modelrun.window_terms(opened, shut, edges, open_current, shut_current)


def printed(text, name):
    found = [line.split("=", 1)[1] for line in text.splitlines() if line.strip().startswith(f"{name} =")]
    if len(found) != 1:
        raise waves.MeasureError(f"swing: {len(found)} values printed for {name}")
    value = float(found[0])
    if not np.isfinite(value):
        raise waves.MeasureError(f"swing: {name} is not finite")
    return value
