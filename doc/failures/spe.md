# Static phase error bench: failures met

## Secant search did not settle at 100 ps steps

With the transient step held to 100 ps, the charge of a reference cycle scattered by several fC
between runs whose reference delays differed by 1 ps, so the secant search ran through all its
steps and stopped 1 to 3 fC (10 to 30 ps) away from zero charge. The DAD's offset and arrays move
about 390 fC each way in every cycle, so 1% of integration error on those pulses is already 4 fC.
With a 25 ps step the scatter is about 0.2 fC (tt, delays 0 to 10 ps), and every level settles
below 0.3 fC within six runs. The bench also measures the second cycle, which agreed with the
third within 0.07 fC.

## Pump and detector dominate at the top of the window (open)

At tt with nominal devices the bench gives -47, -22 and +98 ps at 0.55, 0.9 and 1.25 V. A run at
1.25 V with the window held low (DAD current all to dump) gives +11.9 fC at zero delay from the
detector and pump alone, about 119 ps, while the DAD firing its q = 0 codes adds -3.2 fC. The
pump's own up/down balance at the top of the window therefore sets this figure. The DAD bench
drives the pump with up and down together for 270 ps in every slot, and at tt the pump node ends
each window about 4.3 mV (10 fC) above where it started, which agrees.

The split in ff sample 1 at 1.25 V (second cycle, zero delay, reltol 1e-4 and the charge meter)
reads the same way: 11.34 fC with every block, 8.95 fC with the window held low, 11.42 fC with
the comparator unclocked and 8.99 fC with both. The detector and pump give about 9 fC there and
the DAD 2.4 fC, while the comparator's kick is below 0.1 fC. Forced pulses (force through 200 Ohm,
ref and div held low) of 0.25 and 1.25 ns gave 16.05 and 16.12 fC, so up and down currents agree
within 0.1 uA at 1.25 V and the detector and pump charge is set at the switching edges.

## Cycle charge depended on how it was integrated

The 25 ps step did not remove the error, it only made it repeatable. In ff sample 1 at 1.25 V
and zero delay, the second cycle read 14.61 fC with `meas integ` of the ammeter current at
25 ps steps, 12.13 fC from a charge meter at the same steps, and 11.29 fC from the meter at 10 ps
steps. Two things were wrong. `meas integ` sums the current by the trapezoid rule, while the
simulator takes a backward-Euler step after every source corner, so the sum misses part of what
actually flowed (up to 2.5 fC a cycle). The default reltol of 1e-3 also let the detector's pulse
edges drift, which moved the pulse charge by about 1 fC. The bench now feeds the ammeter current
into a 1 pF capacitor (1 mV per fC), which the simulator integrates by the same rule as every
other charge, and runs at reltol 1e-4 with a 200 ps maximum step. That reads 11.27 fC, within
0.05 fC of the 10 ps run, at a third of its cost.

## Reset dropped the solver options

Every `reset` in the search reloads the circuit and drops options set in the control block, so
only the first of the 18 runs used KLU. With reltol set the same way, a run after a reset read
12.60 fC where the first run read 11.04 fC on the same circuit. The bench now sets its options
again after each reset.

## A cycle remembers the previous one

A first attempt put cycle 1 at zero delay and moved only cycle 2 to the predicted delay, which
would have fitted 40 s. It was off by up to 17 ps, because a cycle's charge moves by about a fifth
of the previous cycle's charge, the other way. In tt sample 2 at 0.55 V the second cycle at -109 ps
read 2.08 fC after a first cycle of -9.3 fC, against 0.28 fC at -110 ps with both cycles there
(zero at -105.8 ps from a sweep of both cycles in 20 ps steps). Both cycles of a run now share the
delay, as in the old search, and each level takes two runs: zero delay, then the delay that a 70 uA
slope predicts. The zero of the line through the two charges read -105.7 ps for that case. The
slope of charge against delay was 60 to 120 uA over the cases tried, short of Icp.

## Second cycle is not the settled cycle (open)

The dump nodes of the pump and the DAD settle over about 150 ns once the pulses start. In ff
sample 1 at 1.25 V, fifteen cycles at the bench's zero of 137.3 ps gave -0.17 fC in the second
cycle and 1.4 to 2.0 fC from the seventh on, while the DAD's dump node moved from 1.1 to about
4 mV above pump and the pump's own dump node from 3.7 to about 7 mV at the start of each cycle.
With its slope of 84 uA, 1.5 fC is about 18 ps more, so the settled figure of that sample is
near 155 ps. The
bench still reads the second cycle, because ten warm-up cycles at three levels would cost
several minutes a run.

## Two runs were not enough at the top of the window

After the pump's replica and sink switches grew and the vmid follower was made stiffer, the
two-run line left 6 of 20 levels at 1.25 V with the second run 5 to 7.5 fC from zero (tt and ff,
ten seeds each), so those samples printed no figure. The charge bends against the delay there, and
a 70 uA guess lands far out on the bend. A level whose second run ends more than 1 fC off now
takes a third run at the zero of the first line and reads the zero of the line through the last
two. Every sample then gave its figure, with the last run within 2.1 fC of zero, and the bench
took about 52 s of CPU a run (`signoff sim signoff/pll.toml spe --corner ff,tt --samples 10`).
Two samples miss the row, ff sample 4 at 154.3 ps (0.55 V) and tt sample 5 at 152.5 ps (1.25 V).

## The charge rings for about half a microsecond (open)

To read a settled cycle without restarting from the operating point, we tried one transient a
level that pauses between cycles (`stop when`, `alter` on the reference source, `resume`) and
moves the reference edge after every cycle to the zero of the line. In ff sample 1 at 1.25 V the
zero read 148.8 ps after eight cycles, 135.6 ps after sixteen, and settled near 134.1 ps from the
24th cycle on (the zeros of cycles 23 to 32 lay within 133.6 and 135.2 ps). The bench reads
122.4 ps there. At 0.55 V the same sample read 0.1 ps after eight cycles, -17.5 ps after sixteen
and -13.9 to -16.8 ps over cycles 24 to 32, against -37.9 ps from the second cycle. At 0.9 V it
settled at 41.0 to 43.3 ps against 33.1 ps. The settled worst of that sample is therefore about
134 ps against the bench's 122.4 ps.

The charge does not creep towards its settled value, it rings. The DAD's dump offset went from
-0.8 mV to 4.8 mV at the seventh cycle, down to 2.7 mV at the fourteenth and settled near 3.3 mV.
Over the 32 cycles the pump's replica node nr rose by 2.6 mV and its low-pass node pumpf moved
from 2.5 mV below the pump to 1.0 mV above. Eight cycles land on the overshoot, so they read
further from the settled value than the second cycle does.

Initial conditions on the two dump nodes alone (4.2 and 6.55 mV above the pump, from the long
run) did not help. The dump servo's Miller node gd was solved against the forced dump, the servo
slewed, and the DAD's dump fell 77 mV below the pump within three cycles. A settled start needs
the whole slow state (the DAD's dump, gd and pg, the pump's dump, nr and pumpf) from a settled
run, and a settled run costs about 25 cycles a level against two a run now. The bench therefore
still reads the second cycle. In that sample the settled zeros lay 9 to 23 ps from the second
cycle's, and nothing shows that the difference keeps its sign in other samples. The runs were
scratch copies of the bench's deck for ff sample 1 (header and cells from
`signoff sim signoff/pll.toml spe --corner ff`), each run by `ngspice -b`.

## A longer step moved the runs far from zero

A 1 ns maximum step cut the time points of a cycle by about a tenth, and at the zero each cycle
stayed within 0.05 fC of the 200 ps run (ff sample 1, 1.25 V). Far from the zero it did not. In
ff sample 2 at 1.25 V the run at 155 ps read -7.05 fC with a 50 ps step, -6.30 fC with 200 ps,
-6.69 fC with 500 ps and -6.73 fC with 1 ns, and the level's figure came out 76.5, 75.0, 69.1 and
70.8 ps. The bench keeps 200 ps. Its runs far from the zero carry up to 0.75 fC of step error,
which moved that figure by 1.5 ps.
