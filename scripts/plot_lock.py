#!/usr/bin/env python3
"""Lock-transient plot from a closed-loop run folder: time error per reference cycle and vctrl."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pllmeas import loop, waves  # noqa: E402

VECTORS = ["ref", "div", "outp", "outn", "pump", "vctrl", "p4", "p3", "p2", "p1", "p0", "c1top"]


def main(folder, output, title):
    run = waves.read_wrdata(Path(folder) / "loop.data", VECTORS)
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
    bottom.plot(time * 1e6, run["c1top"], linewidth=1.0, label="C1")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "closed loop at 617.28 MHz")
