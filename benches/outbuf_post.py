"""Figures of the outbuf bench from the waveforms in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.outbuf import buffer_figures  # noqa: E402
from pllmeas.waves import print_figure  # noqa: E402

# Only the first output cycle after the operating point is off, by up to 0.5 points. Cycles from 4 ns
# to the end of the 14 ns run read within 0.03 points of those from 8 to 20 ns.
SETTLE = 4e-9

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

for mhz in (500, 800):
    duty, ring_frequency, power = buffer_figures(run / f"outbuf_{mhz}.txt", vdd, SETTLE, mhz * 1e6)
    print_figure("duty_pct", duty, 100)
    print_figure(f"ring_mhz_{mhz}", ring_frequency, 1e-6)
    if mhz == 800:
        print_figure("power_mw", power, 1e3)
