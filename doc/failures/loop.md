# Closed-loop failures

## Ring sat at its balanced point

The first characterisation decks of the loop bench printed no frequency. The operating point put
every ring node at 0.74 V, and a noiseless transient never leaves that point. The decks now start
the ring with `.ic v(outp)=0 v(outn)=1`, as the oscillator bench does.

## Kit tie cells missing from the netlist

signoff writes into a command bench's netlist only the kit cells that the listed blocks use, so the
tie cells (conb_1) and logic buffers of the loop deck were unknown subcircuits. The loop bench now
includes the kit's cell library after the netlist. ngspice keeps the first definition of a
subcircuit, so the cells that signoff wrote still win.

## Band scan window outside the run

Band 0 runs near 420 MHz, so 60 rising edges did not fit in 60 ns and the measure failed. The scan
now times ten periods from the fourth edge in a 50 ns run.

## Divider stuck high before the logic's first reset edge

In the behavioural loop the divider loaded p = 0 from the logic before the logic had seen a clock
edge, counted zero, and held div high, so the logic never got its clock. The behavioural divider
now replaces a modulus below 4 by 12, and the transistor loop holds the logic in reset until 1 ns
after div first falls.

## Reference viewed on the wrong node

The first behavioural loop settled with a mean time error of -1 ns. The reference had been viewed
through a digital node that ngspice created under the analog node's name, not through the
detector's input. Viewed at the detector's own input the mean error settles to zero.

## Whole loop on transistors far too slow

The first whole-loop run took 144 ms a time step, so ten reference cycles would have taken about
35 minutes. The loop held about 2,000 devices: 1,026 in the divider, whose cells were built from
kit flip-flops, and 484 in the DAD, whose bits were gated by kit cells. The DAD was rewritten with
two-level steering (149 devices) and the divider with TSPC cells. CI also uses the specification's
two-run form: the loop settles with the oscillator and divider behavioural, and transistors run
ten reference cycles.

## Settling run stepped at the oscillator's rate

A behavioural ring that produced an analog waveform still forced about 260 time steps a reference
cycle. The settling run now uses a d_osc controlled oscillator, fitted to the measured tuning
curve, whose edges are digital events, so the analog solver only steps at the detector's and the
DAD's edges.

## Oscillator gain above the plan

The ring's Kvco/f is 0.56 per volt at typical, not the 0.37 the filter was designed for, which
would put the closed-loop bandwidth at 3.2 MHz. R1 was lowered to 2.68 kOhm and C1 raised to
298 pF, which gives 1.9 MHz and 64 degrees in the linear model at typical.

## Divider latency of two

The divider loads p[4:0] as win rises, so a modulus written after div falls at edge k sets the
period from edge k + 2, not k + 1 as first planned. The logic is built with a latency of 2, which
delays its DAD codes by one more cycle, and the behavioural divider of the settling run holds the
modulus for one extra terminal count.

## Reset time points equal

The reset source's two time points were printed with four digits, so a release at 1 s gave two
equal points and ngspice warned. Times are now written in picoseconds.

## Whole transistor run stopped by the time limit

The first whole run at tt (`LOOP_FULL=1`, 160 reference cycles) was stopped by the bench's
90-minute limit, with the CI run and three corner runs sharing the machine. At about 30 ms a step
it needs close to two hours alone. The bench's limit is now 180 minutes, which bounds only a run
that hangs, because the two-run form finishes in about 22 minutes a corner.

## Correction interval before the run's start

With the five-period window the correction charge is now taken 8 ns before the reference edges,
where the previous cycle's share has ended and the next window is still shut. In the tt deck of the
sampled-filter loop the first reference edge came at 3.38 ns, because the divider's first edge
after power-up comes at 1.43 ns, so the first quiet point fell before the run began and the figure
would have failed. The interval now starts at the run's first point when that is later, since the
run starts from preset voltages with nothing switching.

## Irregular first periods with the five-period window

With the new retiming chain the divider's first periods after power-up came out as 21 and 4 VCO
periods at tt, so a reference that follows the first two divider edges met a divider 15 ns early
from the third cycle on. At ss the first paired error read +4.4 ns while the charge was negative,
and the loop bench printed `correction_sign = 0` (`signoff sim signoff/pll.toml loop --corner ss`).
The transistor run's share clearance read −6.6 ns at tt for the same reason, from detector pulses
of 16 ns. The start run is now 120 ns long, and the run proper starts at a divider edge after the
power-up periods: the detector enable rises 3 ns before it, the reference follows it by 2 ns, and
the logic leaves reset just after it, as the sequencer enables the detector only when the loop is
released. The next tt run showed that the edge must lie between two periods of the nominal length,
not only before one: the edge that ended the short period still came with a one-period window and
an early share pulse, which read as −1.2 ns of clearance.

## Loop bench's oscillator curve read 2.5% fast

The transistor loop of the CI run of a16b1c2 at tt started at the lock point of the loop bench's own
oscillator deck (band 6, 0.7748 V), but with the modulus at 12 for its first cycles its error moved
by only −0.085 ns a cycle, so the ring ran at 602.6 MHz near 0.771 V and not at 617 MHz. The
characterization's curve, whose ring carries the core's own wire loads, divider and buffer, gives
601.4 MHz at 0.771 V and puts 617.28 MHz at 0.8170 V. The loop bench's deck placed the blocks by
hand without the core's wire loads (third review, finding 32). The loop bench now measures the
blocks once, with the characterization, and takes the preset band and voltage, the settling run's
oscillator curve, Kvco and the pump currents from it, so that the transistor run, the settling run
and the model start from the same point.

## Model against transistors: 38.1% at tt

In the CI run of a16b1c2 the model's step response missed the settling run's by 38.1, 44.9 and
22.5% (tt, ss, ff). The runs were taken apart from their records before anything was mended. The
preset was not the cause: the settling run and the model each started at the lock point of their
own curve (0.7748 and 0.8170 V at tt) and ended within 1.2 mV of it. Their gains differed little
(357 against 362 MHz/V on the curves, Icp 93.9 against 93.7 µA). Four differences were found.

| Cause | Effect at tt | Where it is mended |
|---|---|---|
| The model took the worst of the pump's ten mismatch samples (sample 4), the transistors nominal devices | 0.08 ns at 0.25 µs | the loop bench's characterization leaves out the mismatch samples, so the model's step runs on nominal devices |
| The model's preset places its second reference edge 2 ns after its second divider edge, so its first reference period is 19.38 ns, while the transistors' reference runs free from its first edge | the model's errors trail the settling run's by one cycle up to the first large modulus | model |
| The model's div-domain logic sees no clock edge before the first window, so the window carries the registers' initial zeros (q = +1.97, about +300 fC), while the transistors' logic, clocked through the power-up periods in reset, holds the q = 0 codes 63, 0, 0, 63 | vctrl rises 5 mV in the model's first cycle and falls 6.5 mV in the transistors' | model |
| The transistor front end returns less charge than Icp times the detector's pulse, and settles with a static phase error that the model lacks | most of the difference at 0.25 µs, and 0.3 ns at 1 µs | open |

The two model start-up differences pull in opposite ways. A scratch copy of the model with the
reference free from its first edge and one clock edge in reset before the first window gave 47.9,
53.0 and 30.4% against the same settling runs, with the first ten errors of both now rising
together to the first large modulus at cycle 10.

The last cause is the largest. In the ten transistor cycles at tt every window had q = 0, yet the
charge that the pump node gained over each window stayed between −156 and −165 fC while the net
detector pulse shrank from 2.28 to 1.64 ns (−214 to −154 fC at 93.9 µA), so the transistors
return up to 55 fC a cycle less than the pulse width says, more for a longer pulse. In lock the
same shows as a static phase error: the settling runs settle at −276, −232 and −298 ps (tt, ss,
ff, mean over the last 1.6 µs) with the dn pulse 319 ps longer than up at tt, where the model
(nominal pump) settles at +40, +85 and +10 ps. The pump node within a cycle of the ten-cycle
transistor run from the new preset (below) shows where the charge comes from. With q = 0 the node
rises 7 to 8 mV between the window opening and the detector's pulse, falls 75 to 105 mV during the pulse, and
then jumps up by 8 to 12 mV within 0.5 ns of the window closing, more for a larger swing. That jump
is the charge of the switched sources' internal nodes (about 0.3 pF), which follow the pump node
during the pulse and return to the dump level when the window closes (third review, finding 14).
The model's pump and DAD are characterized with the pump node held by a source, and its q-sweep
curve holds only a charge against q, so it has no term for a swing that comes from phase error.
The model needs that term, measured at the corner, or the front end needs it removed, before
`model_agreement` can pass.

With the bench measuring the blocks once, the ten-cycle transistor run at tt started at 0.8170 V
and its errors (−2.09, −2.67, −3.18 ... −4.58 ns over cycles 0 to 9) follow the settling run's
(−2.09, −2.62, −3.07 ... −4.56 ns) within 0.15 ns, while the model's read −2.00, −2.00, −2.58 ...
−3.60 ns. The settling run therefore stands for the transistors. `model_agreement` then read 44.7, 49.0
and 32.6% at tt, ss and ff (`signoff sim signoff/pll.toml loop --corner C`), with the model at
−1.33 against −2.22 ns at 0.25 µs and 0.42 against 0.06 ns at 1 µs at tt.

## Moved reference without breakpoints

To drop the separate start run, the settling deck was given a reference, enable and reset that
are pulses parked at 1 s, and a control script that halts at the divider's edges and moves them
with `alter` once a regular period has passed. At ff the loop then slipped nine times and did not
lock (`share_clearance_ns` −5.8, on the characterization of the CI run of d78b753). The
detector's up flop set itself 0.6 ns before a falling reference edge, inside a 0.56 ns step, and
the first falling edge of the reference crossed vdd/2 0.1 ns early. ngspice sets a pulse source's
breakpoints one corner at a time, starting from a breakpoint on a corner, so a pulse moved in the
middle of a run gets none, and 1 ns steps then cross its 100 ps edges. A piecewise-linear source
with a delay, moved the same way, lost its breakpoints too. The settling run keeps its own short
start run and a piecewise-linear reference with every corner in the deck. The transistor run
keeps the moved pulses, because it never steps more than 32 ps, and its figures matched the CI
run within 4 ps of initial error and 0.5% of correction charge.

## Model against transistors: the window's internal nodes and the settling run's codes

The model now carries the DAD's internal nodes. Behind the DAD's pump switches sit the array
nodes, the unit tails that the codes steer onto them and the offset source's drain. While the
window is open they are part of the pump node, so the node carries Cs + C_w, and when it closes
they go back to dump with the swing they followed. The switches also leave a fixed charge at
each edge of the window. The window deck (`benches/swing.py`) measures the three values on the
DAD alone at the lock voltage, with the pump node held and stepped by up to ±100 mV inside the
window.

| Corner | C_w | Q_open | Q_close |
|---|---|---|---|
| tt | 0.595 pF | 11.5 fC | −8.0 fC |
| ss | 0.548 pF | 11.1 fC | −10.3 fC |
| ff | 0.519 pF | 10.7 fC | −6.3 fC |

Against the settling runs of the CI run of d78b753 (offline, `run.phase_step` and the loop
bench's comparison on its run folders) `model_agreement` moved as follows.

| Model | tt | ss | ff |
|---|---|---|---|
| as in d78b753 | 44.8% | 49.3% | 32.1% |
| C_w only | 24.1% | 30.1% | 31.0% |
| C_w and the edge charges | 23.0% | 30.7% | 29.1% |
| the same with the preset start mended | 21.6% | 30.2% | 29.5% |
| preset start mended, no window term | 51.6% | 55.6% | 39.4% |

With C_w and the mended preset the model's dip at 0.25 µs deepens from −1.33 to −1.79 ns at tt,
against −2.23 ns in the settling run. What remained was the settling run's static phase error of
about −0.3 ns, which the window's edge charges (3.5 fC net at tt) do not give.
A rerun of the settling deck at tt with the DAD's internal nodes saved showed where it comes from.
In the settling run the logic and the behavioural divider share one d_cosim delay, so the codes
reach the DAD as win falls, while the DAD's pump switches follow win through five gates and close
about 0.8 ns later. A bit that steps in that gap kicks the pump node through the switch that is
still closing (com1 rises 25 mV, and the pump node gains 1 to 37 fC at the close in cycles 150
to 153). In the window deck, codes stepped as win falls move the closing charge from −7.9 fC to
+20 fC for 31, 32, 32, 31 to 63, 0, 0, 63 and to +25 fC for 63, 32, 32, 63, and a step 0.7 ns
later moves nothing. In the transistor run the logic steps the codes 0.59 ns (tt), 0.55 ns (ss)
and 0.62 ns (ff) after the gated window falls. The settling deck with a 600 ps digital delay on
the codes (the transistor deck's logic delay) locks at +47, −5 and −70 ps at tt, ss and ff,
where the CI run gave −301, −296 and −329 ps. Without that delay the settling run does not stand for the
transistors on the static phase error, whatever the model does.

| Model, against the settling run with the codes delayed | tt | ss | ff |
|---|---|---|---|
| as in d78b753 | 22.5% | 34.1% | 13.6% |
| C_w and the edge charges | 24.5% | 24.1% | 17.2% |
| C_w and the edge charges, preset start mended | 13.9% | 16.5% | 17.6% |
| preset start mended, no window term | 28.4% | 40.4% | 18.5% |

The loop bench in a copy of the tree, with the window deck in the characterization and the code
delay in its settling deck, gave `model_agreement` 13.93%, 16.48% and 17.63% at tt, ss and ff
(`signoff sim signoff/pll.toml loop --corner C`). At tt the model reads −1.79, 0.79 and 0.32 ns
at 0.25, 0.5 and 1 µs against −1.76, 1.07 and 0.41 ns, at ss −2.08, 0.72 and 0.41 ns against
−2.38, 1.05 and 0.28 ns, and at ff −1.53, 0.91 and 0.47 ns against −1.34, 0.92 and 0.11 ns.

The preset start now lets the reference run free from its first edge and gives the logic one
clock edge in reset, so the first window carries 63, 0, 0, 63. With C_w in it helps at tt and ss
and costs 0.4% at ff.

Two side findings. The means are taken over the cycles within 80 ns of each time, and the
reference period is 20 ns, so the cycles at exactly ±80 ns are kept or dropped by rounding. At ff
a preset of 0.9543 V instead of 0.95434 V drops one of them and moves the 1 µs mean by 0.2 ns
(10% of the step) with the records otherwise identical. And the linear loop now scales Icp/Cs by
Cs/(Cs + C_w), which takes the bandwidth at the top of the window to 1.37 MHz at tt and 1.35 MHz
at ss, below the specification's 1.5 MHz.
