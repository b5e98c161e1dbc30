#!/usr/bin/env python3
"""Plot the ring oscillator's tuning curves from a vco bench table."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.vco import read_tuning  # noqa: E402

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("table", nargs="?", default="build/signoff/pll.sim.vco/spec/vco/tt/vco_tuning.txt")
parser.add_argument("--out", default="doc/img/vco_tuning.png")
parser.add_argument("--title", default="vco bench, tt, schematic")
args = parser.parse_args()

table = read_tuning(args.table)

figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
for band in range(table.freq.shape[0]):
    axes.plot(table.vctrl, table.freq[band] / 1e6, marker="o", markersize=3, label=f"band {band}")
axes.axhspan(500, 800, color="0.9", zorder=0)
axes.set_xlabel("vctrl (V)")
axes.set_ylabel("frequency (MHz)")
axes.set_title(args.title, fontsize=9)
axes.grid(True, linewidth=0.3)
axes.legend(fontsize=6, ncol=2, loc="upper left")
figure.tight_layout()
Path(args.out).parent.mkdir(parents=True, exist_ok=True)
figure.savefig(args.out)
print(f"wrote {args.out}")
