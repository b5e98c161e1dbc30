# Loop filter: failures met during design

## Share switch at 1 kOhm in mid window
The first share switch was a 6 µm NMOS beside an 18 µm PMOS, both of standard threshold, sized by
hand for 100 Ohm. At mid window both devices carry about 0.9 V of body bias and are barely on, so
the `lpf` bench at tt printed `share_ron_ohm = 1060.6` at 0.9 V (210 Ohm at 0.5 V). A sweep of the
switch alone put the worst point near 1.0 V. The NMOS is now a 20 µm low-threshold device and the
PMOS is 60 µm, which brings the worst point to about 220 Ohm. That is still twice what a transfer
within 1% at 800 MHz needs: the bench leaves 4.5% of a 100 mV difference after one period at
800 MHz (about 1% at 617 MHz). This stays open. Larger switches would load the share driver and
inject more charge, and a bootstrapped gate is the likely cure.
