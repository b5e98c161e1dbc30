#!/usr/bin/env python3
"""Lock-transient plot from a closed-loop run folder: time error per reference cycle and vctrl."""

import importlib.util
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pllmeas import loop, waves  # noqa: E402

# the vector lists of the closed-loop bench
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def main(folder, output, title):
    """Plot the whole transistor run where the folder has one, else the settling run."""
    folder = Path(folder)
    full = folder / "loop.data"
    if full.is_file() and "settle.data" not in {path.name for path in folder.iterdir()}:
        run = waves.read_wrdata(full, bench.VECTORS)
    else:
        run = waves.read_wrdata(folder / "settle.data", bench.SETTLE_VECTORS)
    vdd = max(run["ref"].max(), 1.0)
    time = run["time"]
    ref = waves.crossings(time, run["ref"], vdd / 2)
    div = waves.crossings(time, run["div"], vdd / 2)
    errors, slips = loop.time_errors(ref, div, 20e-9)
    window = np.full(errors.size, np.nan)
    for index in range(errors.size):
        chunk = errors[max(0, index - 31):index + 1]
        window[index] = np.nanmean(chunk)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot(ref * 1e6, errors * 1e9, ".", markersize=2, label="each reference cycle")
    top.plot(ref * 1e6, window * 1e9, "-", label="mean of last 32")
    top.set_ylabel("div - ref (ns)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, alpha=0.3)
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e6, run["vctrl"], linewidth=0.6, label="vctrl")
    bottom.plot(time * 1e6, run["c1"], linewidth=1.0, label="C1")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "closed loop at 617.28 MHz")
