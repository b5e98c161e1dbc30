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

## Hold switches slower than the searches
The characterization at tt measured the held filter at 2.8 kOhm on C1, 34 kOhm at `filt` and
91 kOhm at `vctrl`. After a cold start from 0 V the filter was still rising towards vmid while the
comparator offset search made its first decisions, and the model's cold start at 617.28 MHz ended
at ofs 7 and updn 8 with the nominal pump, where a stiff hold gives ofs 15 to 16 and updn 14 to 15.
The switches are now low-threshold devices (40/80 um on C1, 4/8 um at `filt`, 1/2 um at `vctrl`),
and the same measurement reads 2.0 kOhm, 21 kOhm and 101 kOhm. Those figures hardly moved because
the three switches share the bias block's vmid follower, whose output resistance is about 2 kOhm
at vmid. The characterization reports each node's share of that common resistance, so `zero`
takes most of it. With the new values the model's cold start at tt ends at ofs 15 and updn 14
(nominal pump), one step from the stiff-hold result, which is the searches' own resolution. At ss
the model bench (`signoff sim signoff/pll.toml model --corner ss`) reads 2.4 kOhm on `zero` and
25 kOhm at `filt` against 289 pF of C1, and its cold start still ends at ofs 7. The model reaches
ofs 15 there once `zero` is at 1.5 kOhm or `filt` at 10 kOhm, which the switches cannot give while
the follower alone has about 2 kOhm. This stays open. C1 cannot settle faster than the follower's
resistance times 260 to 290 pF (0.5 to 0.7 us), so vmid must become stiffer or the offset search
must start later. The `lpf` bench at tt (`signoff sim signoff/pll.toml lpf --corner tt`) holds
the filter from 0 V and reads it 2.04 us later at −0.07 mV on `zero`, −0.02 mV at `filt` and
−0.01 mV at `vctrl` from vmid, so the nodes do end within the comparator's 0.5 mV step. What
misleads the early decisions is the slew before that.

## Bandwidth below 1.5 MHz at the top of the window
The model bench at ss (CI run of a16b1c2) gave 1.458 MHz in band 6 at 1.25 V, where Kvco/f falls
to 0.378 per volt, while ff reached 2.097 MHz at the bottom of the window. k·Icp spreads about
±21% over the corners, and 2.5/1.5 leaves room for ±25%, so the filter was centred rather than
widened. The linear loop of `model/noise.py` on the parameter files of the earlier
characterization runs at the three corners, with R1 and C1 scaled, picked R1 3.07 kOhm and C1 260 pF (R1·C1 unchanged, so the zero stays put)
with C2, R3, C3 and Cs as they were. That run gives 1.627 to 2.332 MHz and at least 59.97 deg
over the lock points and both window ends at the three corners. The model bench on the refitted
block (`signoff sim signoff/pll.toml model --corner CORNER`) measured R1 3.01, 3.44 and 2.62 kOhm
and C1 259, 289 and 230 pF at tt, ss and ff, and printed 1.681 to 2.067, 1.622 to 1.899 and 1.807
to 2.324 MHz, with at least 60.55, 60.20 and 59.99 deg.

## Bandwidth below 1.5 MHz once the window's nodes were modelled

Once the model carried the DAD's internal nodes (loop failure notes), the linear loop scaled the
pump's charge on Cs by Cs/(Cs + C_w), about 0.83, and the bandwidth at the top of the control
window fell to 1.37 MHz at tt and 1.35 MHz at ss (`model/noise.py` on the model bench's parameter
files of the CI run of d78b753 with the measured C_w added). The transistors had always lost that
charge, so the earlier 1.62 MHz was the model's error, not the filter's margin. R1 was raised by
1.17 to 3.59 kOhm and C1 lowered by the same factor to 222 pF, which keeps the zero, with C2, R3,
C3 and Cs unchanged. The same files then gave 1.62 to 2.29 MHz with at least 58.9 deg. The model
bench on the refitted block (`signoff sim signoff/pll.toml model --corner CORNER`, 2026-12-21)
printed 1.630 to 1.990 MHz at tt, 1.616 to 1.885 MHz at ss and 1.775 to 2.279 MHz at ff, with at
least 59.72, 58.94 and 58.95 deg, and the loop bench locked at every corner on it.
