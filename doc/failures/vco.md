# Ring oscillator: failures met during design

## Ring too slow at twice minimum length
The first ring used 0.3 um devices. It ran at only 690 MHz unloaded on a 1.4 V ring supply and did
not start at 1.0 V, because the pfet_01v8 threshold is close to 1 V at 0.3 um and longer.
The ring inverters were moved to minimum length, and the long-channel devices are kept to the
mirrors that feed the ring.

## Latch stopped the ring
With the cross-coupled pair at half the strength of the main inverters, a ring loaded with 50 fF
per node on a 0.9 V supply gave fewer than three edges in the last 15 ns of a 25 ns run. At one
third of the main inverter it runs in every band and corner of the bench.

## Tuning ratio of 1.17
The first tuning path used a 40 um long res_high_po resistor, assumed near 20 kOhm. It is about
44 kOhm (about 380 Ohm a square), so the tuning current reached only 12 uA and every band tuned by
1.17 across the window against the 1.30 that is required. The resistor was shortened and the
mirror ratio into the ring raised.

## Kvco/f falling across the window, and the fix that was undone
With an 11 kOhm resistor the tuning current rises linearly with vctrl while the ring needs a
current that rises exponentially, so Kvco/f falls from about 0.60 to 0.41 per volt between the
bottom and the top of the window in every band. A narrower lvt transistor with a 2.2 kOhm resistor
works closer to its square law and held Kvco/f within 0.49 to 0.58 per volt from 0.67 to 1.25 V at
typical. At ss, however, Kvco/f at mid window fell from 0.58 to 0.43 per volt (26%), because the
transistor rather than the resistor then set the tuning current, and the loop gain no longer
tracks R1. The 11 kOhm resistor was restored. With the long tuning mirror described below, Kvco/f at mid
window is 0.44 (ss), 0.56 (tt) and 0.70 (ff) per volt. Scaled by R1's own value at each corner
(1.15 at ss, 0.87 at ff), that is -8% to +10% around typical with a fixed 10 uA bias. Across the
inner control voltages (0.67 to 1.13 V) Kvco/f at typical now runs from 0.58 to 0.49 per volt, and
k times R1 over corners and those voltages spans -18% to +16%, so the +-10% goal is still open.
A tuning transistor of W/L 2 instead of 8 flattened the top of the window (0.55 to 0.51 per volt)
but lost the bottom and widened the corner spread to -13% to +10%, so it was not kept.

## Slow ring taken for a stopped one
The first characterisation deck measured between the 5th and 15th edge of a 50 ns run. Loaded
rings ran below 300 MHz, so the measurement found no edge and printed nothing, which looked like a
ring that had not started. The bench now sizes each run from the band's expected top frequency and
measures between the 15th and 45th edge, which leaves room for a band running 40% slow.

## Band 0 too fast at ff, 1.71 V and 125 C
At this crossing outside CI the lowest band started at 527 MHz against the 500 MHz limit, while
typical started at 362 MHz. When hot, the lvt tuning transistor already carries about 20 uA at
0.55 V and the lower pfet threshold lets the ring run at a lower supply for the same current.
The unit capacitor was raised from 13.5 to 16.2 fF, the fixed current lowered from 0.49 to
0.46 mA and the tuning mirror raised from 6.75 to 7.25, which keeps the top of band 7 and widens
each band's tuning. The crossing then starts at 460 MHz.

## Ring frequency moved 16% with mismatch
At tt, band 4 and 0.9 V, five mismatch seeds put the ring between 535 and 628 MHz (nominal 579
MHz). The tuning mirror was lvt at l=0.35, carrying about 2.5 uA a finger, so it sat near weak
inversion with about 9 mV of threshold spread, and its output current moved by up to 37%. The fixed
mirror's diode was a single 5/0.5 finger and moved the 0.46 mA by up to 9%. Both arrays also
matched worse than their size suggests, because the kit scales a FET's mismatch only by its own
area times mult, and `m` alone leaves mult at 1. Every mirror device is now l=2 with m and mult
equal, the reference diode is four fingers and the tuning transistor 8/1. The same five seeds now
stay within 559 to 571 MHz (nominal 566 MHz).

## Bench too slow with the output buffer
With the real output buffer the 56 runs took 7.5 minutes a corner. The bench now counts from the
8th to the 28th edge of a 66-cycle run instead of the 15th to the 45th of 110 cycles. At typical
every point moved by less than 0.08%, and a corner takes about 5 minutes.

## Bias noise carried into the ring by its 46-fold mirror
A `.noise` run of the first cut's feed at tt (band 4, 0.9 V, the ring node held at its mean
voltage) gave 0.24 nA/√Hz at 1 MHz into the ring node, and 95% of it came from the bias
block. The fixed mirror's gate had only its own pole near 1.5 MHz, so this noise reached
the ring right where the loop stops suppressing it. Converted with the ring's own Kvco and a loop
crossover of 1.2 MHz, it is 55 ps of jitter. The mirror gate is now fed through 1 MOhm of
res_high_po and holds 20 pF of MIM beside its own gate capacitance. With the bias noise gone, the
tuning path's diode (mirrored 7.25 times) and the fixed mirror's channel noise were left on top, so
the tuning mirror ratio was cut to 2.9 at 2.5 times the diode current and the fixed mirror went to
l = 4. The `vco_noise` bench at tt now gives 12.5 pA/√Hz at 1 MHz and 3.6 ps.

## Feed filter held the ring back after power-up
With the filter capacitor tied to vdd, the mirror gate rose with the supply and only the bias
block's 10 µA sink could pull it down, so 2 µs after a 1 µs ramp the gate was still 0.8 V off and
the ring ran on its tuning current alone. The capacitor now goes to vss, so the gate starts low and
the bias unit's diode pulls it up, and an nfet bypass shorts the filter resistor until a power-on
node, charged into a MIM capacitor by a weak pfet, trips an inverter. With 2 pF on that node the
bypass opened at ff 1.8 µs after the ramp, while the diode and gate were still settling with a
0.46 µs time constant, and the 1.4 mV left on the gate (about 1% of the ring current) would only
have gone with the filter's own 40 µs. With 4 pF the bypass opens 3.6 µs (ff) to 10 µs (ss) after
the ramp, and less than 0.04 mV is left.

## Ring held dead in its common-mode latched state
The ring's single-ended loop has eight inverters, so it has a latched state with outp = outn. From
that state with a 20 mV kick, band 4 at 0.9 V stayed dead at ss with outp at 0.057 V and about
1 µV of swing, while tt and ff started. The cross-coupled pairs at one third of the main inverters
could not pull the stages apart. They are now at one half, and from the same state bands 0, 3, 4
and 7 at 0.55, 0.9 and 1.25 V all run at ss, tt and ff. The stronger latch and the real divider
load together lowered the top of band 7 at tt to 960 MHz.

## Tuning bench too slow with the whole divider as load
With `mmd` in place of the 10 fF estimates, one point of the tuning bench took 41 s at tt, which
would have made 56 points about 40 minutes a corner. At band 4 and 0.55 V, 25 steps a cycle moved
the frequency by 0.03% against 50, and counting 6 periods from the 4th edge moved it by 0.06%
against 20 periods from the 8th, so the bench now does both. It takes 15 minutes a corner at tt.

## Tuning bench over its CPU budget
The tuning bench took 761 s of CPU at tt for 56 points (one core, shared machine), about three times
its share of CI. About 4 s of every point went into re-expanding the netlist after `alterparam` and
`reset`, and each point ran 26 cycles of the band's top estimate, up to 2.4 times what the
measurement needs. The band and vctrl are now set with `alter`, each point runs 8.5 cycles of a
lower bound taken from the point before, steps at about 30 a cycle of its predicted frequency, and
times 4 periods from the 4th edge. Five control voltages (0.55, 0.6667, 0.9, 1.1333 and 1.25 V)
replace seven. The bench then took 242 s at tt, 228 s at ss and 779 s at ff, where the operating
point of every point fails dynamic gmin stepping and falls back to source stepping. At tt fmin went
from 266.66 to 266.55 MHz, fmax from 959.48 to 958.51 MHz and the smallest overlap from 21.36% to
21.10%. The old bench stepped the bottom of each band at 42 to 47 steps a cycle and its top at 25 to
33, and at 25 to 30 steps a cycle the ring reads 0.2 to 0.3% fast, so its overlaps carried that
difference. The Kvco/f figures now come from slopes over ±0.23 V and read 1.5 to 3% lower than over
±0.12 V (k_band4 0.565 against 0.571, k_inner_max 0.583 against 0.600). At ss fmax reads 913.0 MHz
(914.2 in the CI run of a16b1c2) and the smallest overlap 8.15% (7.77%), and at ff fmin reads 276.0
MHz (276.1).

## Start-up bench over its CPU budget
The start-up bench took 8 minutes a corner in CI, against a share of about 2. It held the step to
40 ps for the whole 2.32 µs, so the 0.8 µs before the ring starts alone cost 20,000 steps, and it
waited 1 µs after the ramp before the band walk. The step limit is now 1 ns, which the ring's own
edges bring down to about 29 steps a cycle once it runs, and the walk starts at 1.1 µs, 0.2 µs
after the latest start seen (882 ns at ff). The run at tt went from about 58,000 to 9,341 steps
and took 177 s (161 s at ss, 294 s at ff). Against a 100 ps limit, the ring at tt started 2 ns
earlier and the band walk shift moved by 0.03 points. Every corner still runs in all nine cases.
The band walk shift now reads 5.5% (tt), 0.5% (ss) and 14.0% (ff), because the feed is still
settling at 1.1 µs, mostly at ff. It compares band 4 before and after the walk and is no row.

## Tuning bench still over its CPU budget at ff
In the CI run of d78b753 the tuning bench took 3.9 to 13.1 minutes a corner. At ff and -40 C every
one of its 40 operating points failed dynamic gmin stepping and fell back to true gmin stepping,
about 8 s a point. The divider load caused it: with the clock held by the initial condition its
TSPC outputs float, and at -40 C nothing but leakage holds them. A `.nodeset` of every node only
helped at the band it was taken from. The divider's own supply now rises in the first 0.2 ns of
each run, so the operating point sees it unpowered and dynamic gmin stepping converges in about
1.8 s. Each run is also timed from a lower bound raised with Kvco/f of 0.25 per volt, and it times
four periods from the 2nd edge instead of the 4th, so a point runs 6.5 cycles instead of 8.5 or
more. On single points run for 14 periods at tt and ff, only the first period after the start
(up to 2% long) stood out of the 0.1% to 0.4% by which single periods scatter at 30 steps a
cycle. With `signoff sim -j 1` the
bench took 167 s at tt, 154 s at ss and 428 s at ff, one core on a shared machine. Against the CI
run the 40 frequencies moved by 0.07% rms at tt (at most 0.19%), 0.04% at ss and 0.12% at ff (at
most 0.44%), which is the scatter of a four-period measurement. fmin and fmax moved by at most
0.08%, the smallest overlap went from 21.03% to 21.19% (tt), 8.15% to 8.02% (ss) and 38.60% to
38.22% (ff), every Kvco/f figure stayed within 0.007 per volt, the output swing figures within
4.4 mV and the supply current within 0.15%.

## Start-up bench still over its CPU budget
In the CI run of d78b753 the start-up bench took 2.7 to 4.4 minutes a corner, most of it with the
ring running between its start (695 to 882 ns) and the end of the band walk at 1.42 µs. The walk now
starts at 1.02 µs, just after the ramp and still 0.14 µs after the latest start, and each band is
held for 25 ns, of which the last 20 ns are judged as before. At ff the run went from 11,606 to 7,069
steps. With `signoff sim -j 1` the bench took 99 s at tt, 78 s at ss and 189 s at ff, with every
corner running in all nine cases and the same start times (812.9, 695.4 and 882.2 ns). The band walk
shift, which is no row, now reads 11.0% (tt), 10.3% (ss) and 18.7% (ff) against 5.7%, 0.6% and
14.2%, because band 4 is now timed right at the end of the ramp and 0.2 µs later, while the feed
is still settling after the supply step.

## Top band short of 800 MHz at ss and -40 C
At ss, -40 C the top band at 1.25 V reached only 656.9 MHz at 1.71 V and 666.0 MHz at 1.89 V, and
tt at -40 C and 1.71 V just made 801.6 MHz (vco bench at the crossings, `signoff sim` with `--at`,
on commit b267c7b). The sign-off corners pair ss with 125 C, where this ring was fastest, so no CI
run had seen it slow and cold. The fixed ring current mirrored the bias unit alone, a beta
multiplier whose current falls by about a third from 27 to -40 C, and the ring's thresholds rise
in the cold as well. At 0.55 V the fixed current ran from 290 uA (ss, -40 C) to 739 uA (ff, 125 C),
while the bottom band at ff and 125 C already started at 480 to 491 MHz, so no uniform lift could
cover both ends.

The feed's diode now sums the bias unit and a Vgs/R reference whose current falls with
temperature, about 8 uA of 18 at tt, and the tuning mirror went from 2.9 to 3.8 times. Each
attempt below was a run of the vco bench's deck at the corners and crossings (dev runs, one core
each), and the loop figures come from `model/noise.py` on the model bench's parameter files with
the tuning curves replaced.

1. A reference of 14 uA beside the 10 uA unit gave 721 MHz at ss, -40 C. The reference first sat
   in a dead state with a standard pfet mirror, whose 1 V threshold left its follower no room at
   1.71 V, so the mirror is low-Vt.
2. 47 uA of reference, 15% more ring current and a bank unit 20% larger gave only 790 MHz. The
   output copy taken from the sensing device's gate lost 20% at 1.71 V, because that device runs
   near threshold with its drain 1.2 V above the copy's, and the larger bank switches loaded band 7.
   The copy now comes from the pfet diode, and the bank kept its old unit.
3. With the reference at 84% of the diode current and a tuning mirror of 4, the top band reached
   961 to 973 MHz at ss, -40 C and the bottom band started at 421 to 427 MHz at ff, 125 C. But the
   ring's top at ff (-40 C, 1.89 V) reached 1359 MHz in the divider bench, where 5 of 31 periods
   came out one cycle long or short (the divider counted right up to 1327 MHz), and the model bench
   put the ss bandwidth at 2.21 to 2.75 MHz with 52.7 deg of margin. The pump still follows the
   beta multiplier, so once the ring follows another current Icp R1 Kvco/f is no longer a ratio.
   With 8% less ring current and the reference at 60%, the model bench gave 1.61 to 2.56 MHz over
   tt, ss and ff, and no refit of R1, C1, C2 or R3 brought the spread under 1.53.
4. Feeding the pump and the DAD from the same weighted unit, so that the ratio holds again, was
   tried on the bias block and the vco bench only. Kvco/f of band 4 at mid window at ss, 125 C
   fell 22% more than the current ratio predicts, and with Icp scaled by the unit current the loop
   gain at ss came out 0.75 times that at ff, against 0.87 before the change. It was not taken and
   was not run through the model bench.
5. With the reference at 44%, the range reached 843.8 to 858.4 MHz at ss, -40 C, started at 454.1
   to 463.2 MHz at ff, 125 C and topped out at 1273 MHz at ff, and the loop spread 1.50 over the
   corners before the refit. R1 went to 3.45 kOhm and C1 to 244 pF. The CI run of d93ac3e gave
   the same range and 1.611 to 2.345 MHz with at least 56.72 deg over tt, ss and ff.

At ff, 125 C and 1.89 V the top band still reaches 1343 MHz, a crossing where the divider has not
been run (listed).

## Tuning lag left out of the loop's phase margin
All runs in this note are on the schematic.
The linear loop took Kvco from the static tuning curves, so it left out the pole of the tuning
path: XMT drives the XMTD diode, whose gate node also carries the 76 gates of XMTM, all at l=2,
about 960 square microns of gate against the diode's transconductance. An AC run of `vco_feed` alone from the
bias block, the ring node held at its running voltage, gave the ring current 7.9° behind vctrl at
2 MHz at tt and 0.82 V, and 17° at ss and 0.55 V, where the diode carries least current (dev decks
on the headers of the three corners). The settling run's behavioural oscillator follows vctrl at
once as well, so `model_agreement` could not see it. With the measured response in the linear loop
(a sixth state with a time constant fitted to the phase between 0.3 and 10 MHz) the phase margin
fell to 44.90° at ss, window low (tuning lag 26.4 ns), 48.29° at tt and 50.59° at ff (model bench
dev runs on the circuits of d93ac3e).

Mend, in model bench dev runs at tt, ss and ff:
- The tuning mirror at l=1 with the same W/L (AC decks only) cut the lag at 2 MHz from 7.9 to
  1.9° at tt and from 17 to 4.5° at ss, 0.55 V, for 4% more feed noise at 1 MHz. At l=0.5 the lag
  fell to 0.6° but the noise at 100 kHz rose by a fifth, so l=1 was kept.
- A lower mirror ratio cuts both the lag and the feed's noise gain, at the cost of current in XMT.
  XMTD at m=30 (ratio 2.53), XMT 30 um wide and XRT at 3.1 kOhm kept the ring current within 1% at
  both ends of the window and gave 1.4° at tt and 3.4° at ss, 0.55 V, with 5% less feed noise
  weighted by the loop's high pass than the old mirror. With the old filter the margin was then
  54.23° at ss, window low (tuning lag 4.72 ns), short of 55.
- The third pole was then moved up: C3 1.07 to 0.66 pF, R3 10 to 8.6 kOhm. The margin became
  57.43° at ss, window low, and the bandwidth 1.557 MHz (ff, window high) to 2.402 MHz (ss,
  window low). The ring's top band at ss, -40 C, 1.71 V fell from 843.8 to 835.0 MHz (vco bench
  dev run at ss).
- The linear loop now also adds the tuning gate's measured capacitance (60 to 100 fF) to C3, and
  the benches that stood 20 fF on vctrl for it now stand 80 fF. The q sweep is one of them. The
  cancellation at ff, 500.1 MHz read -4.02 dB (20 fF) and -4.24 dB (80 fF) on the old circuits,
  and -4.24 dB (20 fF) and -4.61 dB (80 fF, CI run of ce66090) on the new ones; the other three
  are dev runs at ff. The circuit change moved it by -0.22 and -0.37 dB, the truer load by -0.22
  and -0.37 dB. The figure is the worst of ten trimmed seeds and moves by tenths of a dB with any
  small change of the characterized curves.
