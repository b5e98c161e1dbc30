# Loop model failures

## Pump current read as NaN

The first preset run at 617.28 MHz (tt, hand-entered parameters) stopped in Verilator's scheduler
20 ns in, at the first dn pulse, with the node voltages undefined. The pump model passed a slice of
its three-dimensional current table by reference to the shared interpolation function, and
Verilator 5.046 reads such a slice wrongly. The pump model now interpolates its own table in place.
The guard on the node voltages had not fired either, because a test of the form `v != v` is folded
away, so it now checks that each voltage lies within ±1 kV.

## No divider edge paired with any reference edge

The next run recorded a NaN phase error in every cycle. The last four divider edges were shifted
with one array assignment (`'{new, a[0], a[1], a[2]}`), which Verilator evaluates in place, so every
entry held the newest edge and no reference edge found exactly one partner. The histories are now
shifted element by element from the end.

## Short divider cycle before the logic's first clock

In the preset start the divider took p = 0 from the logic before the logic had seen a clock edge,
counted a cycle of four periods, and put the third divider edge 6.5 ns after the second, so the
step began 13 ns off instead of 2 ns. A word below 4 is now replaced by the start modulus, as the
settling run's behavioural divider does.

## Ten seeds that were nearly one

The first cancellation runs at 617.28 MHz gave 16.7 to 16.9 dB for seeds 4 to 10 alike. The unit
errors came from an xorshift generator whose state was the seed XORed into a constant, and
neighbouring seeds gave nearly the same draws for many steps. The state is now set through
splitmix64, so each seed gives an unrelated set of unit errors.

## Scalar parameters refused

Every one-value line of the parameter file was refused. Verilator's `$sscanf` returns −1, not the
count of conversions, when the line ends before the format does. The reader now splits each line
into words itself and converts one word at a time.

## Step run held for the default stop time

The phase-step run took 150 µs instead of 1.5 µs, because a plusarg given twice takes its first
value and the runner put its default stop before the case's own. The case's options now come first.

## Channel write lost after reset

The first cold starts at 530.0 and 799.9 MHz locked in band 4 and 5 at 630.0 and 649.9 MHz. The
runner's testbench wrote NINT on the first reference cycle after rst_n rose, while the logic was
still held by its reset synchronizer, so only the fraction arrived. The testbench now waits four
reference cycles after reset and reads every channel register back, stopping the run if one
differs.

## Divider edges on the falling VCO edge

Reading the divider model again showed that its half-period count started at 0 while the
oscillator starts low, so every divider edge fell on a falling VCO edge, and the start modulus was
copied in an initial block that could run before the top had set it. Neither changed a figure of
the 617.28 MHz preset run, but the cold starts' lock time moved from 14.48 to 12.80 µs once fixed,
because the band search's counts shift by half a period. The count now starts at 1, and the start
modulus is taken at the first VCO edge.

## Cancellation below its row

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, 2026-12-20, on the commit
that added the bench) gives 3.0 dB at 617.28 MHz and 0.4 dB at 500.1 MHz against 12 dB, and the
characterized ss and ff files give 0.05 to 5.1 dB. Two measured effects set it. The pump and DAD
bench (the q sweep inside the characterization) shows a step of about 3 fC between q = -0.25 and
+0.25, because a pulse led by up leaves a different charge from one led by dn, and no gain trim
can remove a sign(q) term. Removing the curve from the same preset run gives 29.9 dB. The hold
switches measure 2.8 kOhm on C1, 34 kOhm at filt and 91 kOhm at vctrl, so the filter is still
moving toward vmid while the comparator offset search decides, and the offset and up/down codes
end several steps off. With the switches of the block's comments and no residual curve the same
run gives 19.4 dB.

This is the first recorded attempt at the row with the sampled filter. The next ones are to make
the hold switches strong enough for C1 to settle within the reset step, and to remove the sign(q)
step at its source (matched charge injection of the up and dn switches, or a lock point offset so
that one side always leads), each rerun through the model bench at every corner.

## Cancellation, second attempt: the detector's sign(q) step

The q sweep at tt was split into its parts on copies of the deck (cases at q = ±0.25 and ±0.5, net
charge fitted with an offset, q, abs(q) and sign(q)). With the DAD window held closed the detector
and pump alone leave a sign(q) step of −4.8 fC, the DAD alone (detector disabled) 0.1 fC, and the
two together −3.9 fC, so the step comes from the detector and pump. A pulse led by dn ends with a
short up pulse and the other way round, and the short pulse is the detector's reset time, about
250 ps. In that time the up side's make-before-break chain barely completes: the dump switch's
gate (`up`) is high for only 180 ps of the pulse. The short pulse therefore delivers less charge
than its width would give, and which side it falls on depends on the sign of q.

Two circuit changes were tried on copies of the cells in the build folder, which are not kept. A
dump capacitor ten times larger (40 pF) left the step at −3.75 fC, so the dump follower's lag is not
the cause. Two kit `buf_1` cells added to the detector's reset path (about 140 ps more reset, the
dump switch's gate then high for 320 ps) brought the detector's step to −2.2 fC and the whole
sweep's to −1.6 to −1.9 fC. Four buffers gave −1.75 fC, so a longer reset alone does not remove the
rest, and a longer reset also pushes the last detector pulse towards the end of the DAD window at
800 MHz.

The model turns the step into in-band noise directly. It adds the measured curve to Cs when each
window closes, and sign(q) of a second-order shaped q is close to white, so about 1.7 fC a cycle (18
ps over Icp) lands across the band unshaped. On the tt parameter file of the model bench run named
below, with the refitted filter and the new hold switches, the model gives 5.0 dB (617.28 MHz) and
1.8 dB (500.1 MHz) with the measured curve, 10.4 and 7.5 dB with the curve halved, and 19.4 and 18.0
dB without it. Neither the filter nor the sampling can remove a charge that depends on which side
leads, so the row stays open until the detector's short pulse delivers the same charge as the rising
and falling edges of a long one. The model bench on this tree (`signoff sim signoff/pll.toml model
--corner CORNER`) gives 5.0 and 1.8 dB at tt, 3.2 and 0.07 dB at ss and 4.9 and 1.8 dB at ff. Runs
of the model on the tt file with the curve scaled reach 15.0 and 12.4 dB at a quarter of the step,
so the step must come down to about 1 fC.

## q sweep charge followed the time step

While the sweep was split up, its integral of the current into Cs moved by 0.2 to 0.35 fC between
a 20 ps and a 10 ps maximum step, and by more than 1 fC at 50 and 100 ps, which is the size of the
effect being measured. The step of v(pump) across the same cycle moved by 0.1 fC. The sweep now
reads the voltage step and multiplies it by the capacitance at pump, which it measures first with
a 49 fC calibration charge (2.69 pF at tt). The step found is the same (−3.9 fC), so it is no
artefact of the integral.

## Pump mismatch samples spent minutes in gmin stepping

The ten-copy pump deck of the mismatch samples swept v(pump) with `dc` over eight points in each
of eight states. Under the HSPICE compatibility mode that the sign-off runs ngspice in, every sweep
point fell back to gmin stepping, so the deck took 180 to 260 s a corner (38 s at ff without that
mode). Raising `itl2` to 300 made it slower. The samples now come from one transient a state, with
v(pump) ramped from 35 mV below the window to 35 mV above it over 100 µs and back, and each current
is the mean of the two ramps at the eight window points, which cancels the current that the pump's
replica loop draws from the slope. On the same cells at ff the ramps read every current within
0.0084% of the DC sweep (the up currents within 0.0003%), and the up/down mismatch at code 16,
which spans −2.2 to +2.1% over the ten copies, within 0.0085 points. The deck takes 45 s at ff in
the model bench (`signoff sim signoff/pll.toml model --corner ff`), where the DC sweep took 202 s
on the same cells. The nominal pump curve keeps its DC sweep, because it is cheap and the loop
bench's phase step uses it.

## q sweep step held at 20 ps everywhere

The q sweep took 310 s of the 854 s characterization at ff in the CI run of d78b753. Every case
ran at its 20 ps step limit from start to end, although the pump node only floats for most of the
cycle. The limit was there because ngspice's default charge tolerance (10 fC) is larger than the
effect being measured, so a 40 ps limit moved the charges by 0.5 to 1.2 fC. With the tolerance at
0.1 fC and a 200 ps limit the steps stay short across the edges and grow where the pump node
floats. At ff the seventeen charges came out 0.03 to 0.21 fC below the fixed 20 ps step, the way a
10 ps step moves them, but at ss five of them moved by 0.25 to 0.29 fC. At 0.03 fC every charge
stays within 0.18 fC of the fixed step at ss, and at ff all but one within 0.19 fC (q = 1.75
reads 0.28 fC low), in `signoff sim signoff/pll.toml model --corner CORNER`. The fixed 20 ps step
is itself up to 0.19 fC from a 10 ps step at ff, so the comparison sits at the old deck's own
resolution. The static code bits now come through 1 kOhm instead of kit buffers, which moved
four cases at ff by at most 0.03 fC. The deck takes 120 to 150 s a corner in the model bench,
against 310 s at ff before.

One transient through all q values was tried first and dropped. After each window the pump's
dump follower, the DAD's dump servo and the pump's 0.2 us sense filter are still settling, so a
case that follows another read up to 12 fC away from the same case started at rest, even with
share closing between cases and 6 ns of quiet before each window.

A 1 ns step limit on the comparator ramps was tried as well. At ff it read all three thresholds
within 0.001 mV of the 100 ps limit in 12 s instead of 52 s, but at tt one decision on the ramp's
3 mV grid flipped, cmp_offset moved from -0.30 to +2.70 mV, and the model's trim_us went from
3.42 to 4.06 us. The comparator deck keeps its 100 ps limit.

The loaded oscillator deck now costs as much as the q sweep (140 to 150 s at ff). Its operating
points with the divider in place fail dynamic gmin stepping and fall back to true gmin stepping,
about 8 s each of the deck's eight. A 10 GOhm shunt on every node let them converge directly but
moved the band's frequency by 0.13%, so it was not used.

## Cancellation, third attempt: the lagging pulse's switch chains

The q sweep at tt was split once more on copies of its deck, with a zero-volt source in series with
each pump switch so that the up and dn charges read apart, the DAD window held closed, and q at
±0.25, ±0.5 and a few points between. The lagging side's pulse, which lasts only the reset time,
did not let its switch chain finish. dnb was pulled down by a minimum-width NMOS against the 40 fF
balance capacitor and the dump switches and fell 400 ps after dn, so a lagging dn pulse never
opened its dump switch (dnb stayed above 1.22 V) and its current split between pump and dump. A
lagging up pulse took upb only down to 0.13 V and up only to 1.67 V. A leading pulse finishes both
chains before the reset, so the two kinds of pulse left different charges for the same width.

On a copy of the tree the reset got two kit `buf_1` cells (about 420 ps instead of 310 ps), XDT2
went from 0.42 to 1.26 µm and XCDNB was removed (dnb now falls 75 ps after dn), XUA2 and XUT2 were
doubled (upb falls 110 ps after qu) and XUB1 went from 3 to 5 µm. XUF2 went to 1.5 µm, half of XUA2,
so that a forced pulse still sources about half a trim step less (with XUF2 scaled like XUA2 the
search settled at code 15 and −0.28%).

| Figure (tt unless named) | Committed cells | Changed cells |
|---|---|---|
| sign(q) term of the q sweep at tt, ss and ff, fitted with offset, q, abs(q) and sign(q) | −3.18, −3.71 and −3.22 fC | −0.33, −0.33 and −0.42 fC |
| residual curve that the model takes, tt | −2.39 to 2.43 fC | −0.48 to 0.37 fC |
| cancel_db at 617.28 and 500.1 MHz, model on the tt file of the CI run of d78b753 | 1.99 and −0.72 dB | 16.41 and 11.07 dB |
| the same on the ss file | 2.10 and 0.08 dB | 15.50 and 12.59 dB |
| the same on the ff file | 1.25 and −2.17 dB | 14.88 and 11.00 dB |
| pump_matching at tt and ff | 0.034 and −0.145% | 0.034 and −0.145% |
| pump_matching_mismatch at tt and ff, ten seeds | −0.28 to 0.20 and −0.22 to 0.23% | −0.21 to 0.15 and −0.23 to 0.23% |
| static_phase_error, ten seeds | 68 to 152 ps | 236 to 315 ps |

The runs were `signoff sim signoff/pll.toml qsweep --corner C` (4.5 minutes of one core at tt,
5.1 before, 3.9 at ss and 3.6 at ff), `python3 model/run.py --params FILE --out DIR` with the `qres`
rows of each corner's file replaced by that corner's new curve, and `signoff sim -j 1 signoff/pll.toml cp` at tt and ff and `spe` at tt.
The same tt file gives 25.25 and 22.82 dB with no curve. Because 500.1 MHz stays below 12 dB at tt,
the model bench itself was not run.

Two things are left. First, a step of about 1 fC remains within |q| < 0.1, where the lagging
pulse starts while the leading side is still switching. Beyond it the lagging pulse's charge grows
with |q| (up by about 10 fC per unit of q, dn by 3.3) because sp or sn joins pump at a voltage that
the leading pulse has already moved, and that growth starts only about 0.1 in q after the leading
edge. Four reset buffers instead of two, shorter make-before-break overlaps (XUB1 10 µm, XDT2 2 µm)
and 2 pF on vcp and vcn each moved the sign(q) term by 0.1 fC or less. A 40 pF dump capacitor cut
it by a third on the closed-window points but bent the whole curve (−0.76 fC at q = 0), and the
model gave 13.14 and 9.53 dB (12 pF: 14.31 and 10.06 dB), so dump keeps 4 pF. On the same tt file
the curve's points within |q| ≤ 0.5 alone give 18.06 and 10.12 dB and the outer points alone 25.21
and 19.74 dB, so only the region near q = 0 still matters. The next step is less capacitance on
sp (the twelve cascode drains are most of it) or a dump node that follows pump within the pulse.

Second, the longer reset costs static phase error at the top of the window. Without mismatch the
spe bench's 1.25 V point moves from +105 to +282 ps and the 0.55 V point from −41 to −65 ps, and one kit
buffer added to the committed detector's reset alone already moves it to +192 ps. The switches'
effective pulse widths depend on the pump voltage through their thresholds, and we expect that the
truncated 250 ps pulses had hidden much of that. Stronger drivers for una and upb narrowed the
spread between 0.55 and 1.25 V from 347 to 250 ps, against 146 ps on the committed cells, so the
change cannot go in until the switch edges are fast enough that their thresholds stop setting the
pulse width. At 800 MHz and q = 1.97 the pump switches turn off 90 ps before the DAD window starts
to close, against 245 ps on the committed detector (tt only, ss not run).

## Loaded oscillator's operating points

The loaded oscillator deck and the divider delay deck solved every operating point with the
divider powered, and at ff each one fell back from dynamic to true gmin stepping (about 8 s a
point, eight points), because the divider's dynamic nodes float. The `vco` bench had met the same
thing and now powers the divider up at the start of each run. Both characterization decks now do
the same (the divider's supply rises in its first 0.2 ns). On the ff characterization of the model
bench the loaded deck went from 139 to 103 s of CPU and the divider deck from 43 to 40 s, with
every band's divider load unchanged to 0.01% and the divider delay 1.3 ps shorter (1235.4 against
1236.7 ps).

## Comparator decisions flipping in the characterization at ff
Once the ring's weighted feed moved the 617.28 MHz lock voltage at ff to 0.825 V, the
characterization stopped with "decisions flip 5 times over the ramp": at code 16 the comparator's
decisions went up and down between -14 and +10 mV of the slow ramp. The same deck with the step
limited to 20 ps instead of 100 ps gave one clean flip at every code (thresholds -13.8, -1.8 and
10.2 mV). Gear integration at 100 ps was clean at 0.825 V but flipped three times at 0.70 V, so the
comparator deck now steps at 20 ps at most, which takes its run from about 47 to 167 s of one core
(dev runs at ff on the deck the model bench wrote).
