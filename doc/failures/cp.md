# Charge pump: failures met during design

## Main devices scaled by width from the replica
The first pump drew its 100 uA devices as single wide transistors (for example 80 um against the
replica's 8 um). Up and down then differed by 7 to 8% at every corner even though the replica
loop held its own branch balanced, because the width dependence of the models made a wide
device carry a different current per micron than a narrow one. Each main device is now built from
copies (m) of the replica's unit, so the replica ratio is exact.

## Icp at 86 uA with ten units
The diode at iref sits at about 0.8 V source-drain while the source devices sit at 0.2 V, so the
mirror ratio came out near 8.6 instead of 10. The units were made wider (lower overdrive) and the
main devices take twelve units. The diode at iref is 4% wider than a unit, which trims Icp to
100 uA at typical.

## Replica loop saturated after the cascodes were changed
When the source cascodes were made wider and shorter, the folding cascode of the replica
amplifier kept its old size. Its gate bias (shared with the cascodes) then left the fold node at
vdd, the fold current fell short and the loop stopped 120 mV off, giving 0.5 to 1.1% mismatch.
The folding cascode now has the cascodes' current density.

## No short lvt PMOS
The pfet_01v8_lvt model has no bin below 0.35 um, so the netlist did not load with 0.15 um
switches. The PMOS switches are 0.35 um long.

## One-sided DC states read 2% at ff, 1.71 V, 125 C
With only one switch of a side on, the other side's whole current goes to the dump node, which
the follower cannot carry, so the dump node runs to a rail. The off dump switch of the sink then
leaks from the rail into the sink's cascode node and the down current reads about 2% low. In
operation the dump node stays at the pump voltage. The bench therefore takes the mismatch from
the state with both switches on pump, and uses the one-sided states only for Icp.

## Replica amplifier at 0.55 V, ss, 1.71 V, -40 C
At this crossing (outside the CI corners) the lvt input pair left too little voltage on its tail
at a pump voltage of 0.55 V, the loop lost its range and the mismatch jumped to about 20%. The
input pairs of both amplifiers were doubled in width, so they run deeper in weak inversion with
about 25 mV less gate voltage, and the mismatch at 0.55 V is now about 0.1%.

## 0.39% at ff, 1.71 V, 125 C
At this crossing (outside the CI corners) the mismatch with both switches on is 0.22% across
the window, rising to 0.39% at 1.25 V. This is still open.

## Mirror devices without mult
The multiplied devices carried m but no mult, so the kit applied the mismatch of one unit to the
whole device and the ten-seed spread overstated the main devices' share. Every device with m now
carries the same mult.

## Forced pulse read six femtocoulombs low on the sampling capacitor
With the trim in place, the `cp` bench at tt searched with 10 ns forced pulses on the 2 pF
capacitor and ended at code 18, while the balance measured in DC was at 16 (+0.5% after trim).
The same pulse into a held pump node left only -0.5 fC. The difference came from the replica
amplifier, whose input on pump steered the sink gate within a pulse: a 5 mV dip of the pump node
during a pulse changed the net charge by -8 fC, an output conductance of about 170 uS while both
switches are on. The amplifier now sees pump through a 200 kOhm, 1 pF low-pass. The forced pulse
on the capacitor then carries -0.1 fC beyond (Iup - Idn) x 10 ns at tt, and the search ends next
to the balance.

## Search ended a step low
The search keeps a bit unless the pump node rises, so it settles on the highest code whose up
current is still below the down current, up to one step low. At tt it chose code 15 against a
balance just above 16, which left -0.29% over the window (`cp` bench, tt). The detector's force
input now opens the up switch about 13 ps late (a narrower XUF2), half a step of charge, so the
search decides half a step above the balance. The same run then ends at code 16 with +0.03%.

## Ten seeds at three corners
Under mismatch the search missed +-0.3% in 1, 2 and 4 of ten seeds at tt, ss and ff (worst -0.464%
at ff seed 6). Two parts added up. First, the trimmed mismatch tilted by up to 0.44% from 0.55 to
1.25 V (ff seed 7). A gate offset of 1 mV on the single replica sink unit tilts the curve by 0.3
trim steps over the window and one on the replica source cascode by 0.2, while the main devices
average twelve units. Second, the forced pulse's charge moved against the DC balance by -0.4 to +0.6 steps
between seeds. Per millivolt of gate offset the sink switches moved it by 0.02 steps, and twelve
0.5/0.15 um units still have about 17 mV of threshold spread in this kit, so they were the
largest term. The dump follower's offset came next (0.07 steps per mV, 3 to 4 mV spread).

The replica now has four units of every device, with its capacitor scaled to 20 pF so the loop
keeps its pole. The sink switches are 1/0.3 um, four times the area at the same W/L. The larger
switches load dn more and moved the forced pulse's fixed part from +0.55 to +1.0 steps at tt, so
the PMOS switches went from 2 to 2.3 um, which brings it to +0.89, +0.31 and +0.45 steps at tt,
ss and ff. The `cp` bench with ten seeds then misses at ss only (seeds 1, 3 and 7, worst -0.335%),
and passes every seed at tt and ff (worst 0.282% and -0.267%). The fixed part still differs by
0.6 steps between corners and the random part is about 0.15 steps, so this is still open.

A 30 ns forced pulse (a reference high phase, the low phase and the next high phase) shrinks
both in proportion. A copy of the `cp` bench with its force source on from 5 to 35 ns, ten seeds at each corner,
ends within -0.282% to +0.225% at every seed (worst tt seed 7). The logic now sends the 30 ns
pulse, and the `cp` bench forces for 30 ns as the logic does.

## DC sweeps in HSPICE compatibility mode
The `cp` bench took 117 s of CPU a run at tt. In this mode ngspice solves each point of a DC sweep as
a new operating point with gmin stepping, so the two 61-point sweeps cost 68 s. The window is now
swept by a slow transient ramp, 792 us up and 792 us down, and the mean of the two ramps is taken
at each point, because the replica's capacitor draws a current that follows the slope (about
0.06% of Icp at this rate). The ramps start 35 mV outside the window so the replica has time to
pick up the slope. The result agrees with the DC sweep within 0.0003% (tt and ff nominal, ff
seed 2), and a run now takes 11 to 17 s of CPU (33 runs at three corners, 473 s in all).

## Search pulses at the print step
The five search runs had no maximum step, so ngspice held them to the 100 ps print step and each
40 ns run took 525 time points. The Icp run took 1049 at 50 ps. The forced pulse ramps the pump
slowly, so the search now lets the step grow to 1 ns (208 points) and the Icp run to 100 ps
(682 points). At tt sample 1 the code, the mismatch figures and Icp stayed within 1e-5 of their
old values, the step at code 16 went from 2.1748 to 2.1723 mV and the reset pulses moved by at
most 0.4 ps. A 250 ps step moved the up reset pulse by 1.5 ps and was not kept. The operating
points also skip the plain Newton start, which failed on every run. Over the 33 runs at tt, ss and
ff the mismatch figures matched the CI run of d78b753 within 4e-6 %, and the bench took 5.8 minutes
of CPU in all (`signoff sim signoff/pll.toml cp --corner tt,ss,ff -j 1`), against 9.1 minutes from
the run folders of that CI run.
