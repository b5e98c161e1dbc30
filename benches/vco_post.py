"""Band limits, overlap and gain of the vco bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.vco import read_tuning  # noqa: E402
from pllmeas.waves import print_figure  # noqa: E402

table = read_tuning(Path(os.environ["SIGNOFF_DIR"]) / "vco_tuning.txt")

print_figure("fmin_mhz", table.fmin(), 1e-6)
print_figure("fmax_mhz", table.fmax(), 1e-6)
print_figure("overlap_min_pct", table.overlap_min(), 100)
for band, ratio in enumerate(table.gain_ratio()):
    print_figure(f"k_band{band}", ratio)
print_figure("k_inner_min", table.local_gain_ratios().min())
print_figure("k_inner_max", table.local_gain_ratios().max())
print_figure("tuning_ratio_min", table.tuning_ratios().min())
print_figure("swing_low_v", table.vmin.min())
print_figure("swing_high_min_v", table.vmax.min())
print_figure("swing_high_max_v", table.vmax.max())
print_figure("supply_max_ma", table.supply.max(), 1e3)
