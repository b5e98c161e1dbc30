"""Feed noise bench: the ring's jitter from its current feed, an estimate from device noise."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllmeas.vco import feed_jitter, read_feed_point  # noqa: E402
from pllmeas.waves import print_figure, read_wrdata  # noqa: E402

# crossover of the loop for a closed-loop bandwidth near 1.95 MHz
CROSSOVER = 1.2e6

run = Path(os.environ["SIGNOFF_DIR"])
carrier, kvco = read_feed_point(run / "vco_feed_point.txt")
spectrum = read_wrdata(run / "vco_feed_noise.txt", ["noise", "gain"])
freq, noise, gain = spectrum["time"], spectrum["noise"], spectrum["gain"]

# Kvco over the feed's own tuning transconductance turns any current at the ring node into Hz
kfi = kvco / gain[0]
print_figure("carrier_mhz", carrier, 1e-6)
print_figure("kvco_per_v", kvco / carrier)
print_figure("kfi_mhz_per_ua", kfi, 1e-12)
print_figure("noise_1mhz_pa", np.interp(1e6, freq, noise), 1e12)
print_figure("tuning_gain_10mhz", np.interp(1e7, freq, gain) / gain[0])
print_figure("jitter_ps", feed_jitter(freq, noise, kfi, carrier, CROSSOVER), 1e12)
