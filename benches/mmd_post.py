"""Divider bench: count VCO cycles per div period against the modulus written two periods before."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.mmd import divider_figures, output_timing  # noqa: E402
from pllmeas.waves import print_figure, read_wrdata  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
names = ["outp", "outn", "div", "win", "share", "p4", "p3", "p2", "p1", "p0"]
waves = read_wrdata(run / "mmd_waves.txt", names)
miscounts, checked, pairs = divider_figures(waves, vdd)
for expected, measured in pairs:
    if expected != measured:
        print(f"# period of {measured} cycles where {expected} was applied", file=sys.stderr)
print_figure("miscounts", miscounts)
print_figure("periods_checked", checked)
timing = output_timing(waves, vdd)
for name, value in timing.items():
    print_figure(name, value)
