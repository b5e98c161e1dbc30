"""Start-up bench: rings that did not run, the start time and the frequency after the band walk."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.vco import read_cases, ring_runs, start_time, window_frequency  # noqa: E402
from pllmeas.waves import print_figure, read_wrdata  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
waves = read_wrdata(run / "vco_startup.txt", ["outp", "outn", "vdd", "pon", "fgate", "iref"])
cases = read_cases(run / "vco_startup_cases.txt")
time, outp, outn = waves["time"], waves["outp"], waves["outn"]

failures = 0
for name, start, stop, band in cases:
    if not ring_runs(time, outp, outn, start, stop, vdd):
        failures += 1
        print(f"# {name} into band {band}: ring not running at {stop * 1e9:.0f} ns", file=sys.stderr)
print_figure("failures", failures)
print_figure("cases", len(cases))

# the ramp and the last switch both end in band 4, so any slow settling of the feed shows here
ramp, last = cases[0], cases[-1]
print_figure("start_ns", start_time(time, outp, outn, vdd, ramp[2]), 1e9)
before = window_frequency(time, outp, outn, ramp[1], ramp[2])
after = window_frequency(time, outp, outn, last[1], last[2])
print_figure("band_walk_shift_pct", after / before - 1, 100)
