# Closed loop in transistors

The `loop` bench closes the whole synthesizer in ngspice with every analog block as transistors and
the div-domain logic running through d_cosim. It first characterises the blocks at the corner, then
starts the loop from preset codes and voltages with a known phase error and runs it until it has
settled and held.

## Sequence

1. The blocks are characterized at the corner (`benches/characterize.py` without the pump's
   mismatch samples, the q sweep and the noise runs). The ring's lines come from `pll_core` itself,
   so it carries the core's wire loads, the divider and the output buffer, as it runs in the loop.
2. The band and lock voltage of 617.28 MHz are read from those curves exactly as the model reads
   them (`model/run.py`, `step_start`): the band whose frequency at 0.9 V lies nearest, and the
   voltage interpolated in log frequency. Kvco is the slope of the curve's segment there, as the
   model and the settling run's oscillator interpolate it, and the pump's up and down currents
   are read at trim code 16 and the lock voltage.
3. The loop starts with the hold switches open, the filter's nodes (pump, filt, the zero node and
   vctrl) at the lock voltage, the logic in reset and the reference held low. The reference-domain
   codes are held by kit tie cells: force 0, share_en 1, hold 0, updn, ofs and gain at 16, and the
   band from step 2. The detector enable pfd_en comes from a kit buffer. The divider's first
   periods after power-up are irregular, so the run proper starts at a divider edge that ends a
   period of the nominal length (20 ns within 15%). The detector enable rises 3 ns before that
   edge, the reference's first edge comes 2 ns after it, and the logic leaves reset 1 ns after div
   falls. The loop therefore starts with the divider 2 ns early and nothing fired into the filter
   before.

The transistor run finds its start edge within its own transient. The reference, enable and reset
sources are pulses parked at 1 s, and the deck's control script halts the run at every divider
edge until one regular period has passed, and once more as div falls. The next edge, predicted
from that period, becomes the start edge. The script moves the three sources with `alter` and
resumes. The bench then checks that the recorded edge lies within 50 ps of the prediction and
after the first edge between two regular periods, and fails otherwise.

The start edge therefore comes one period later than in a separate start run, which needs regular
periods on both sides of its edge. At ff the divider was regular from 22.3 ns in both forms, and
the run started at 61.1 ns against 41.7 ns (`signoff sim signoff/pll.toml loop --corner ff`, and
the CI run of d78b753). The extra period cost 702 steps at ff, against the 3,925 of the start
run that it replaces.

Note that ngspice sets a pulse source's breakpoints one corner at a time, so a pulse that
`alter` moves gets none, and its 100 ps edges are then resolved only by the time step. The
transistor run never steps more than 32 ps, which puts three points on every edge. The settling
run steps up to 1 ns, so it keeps a separate start run of its own: 90 ns with the reference off
(483 steps at ff), after which the settling run is made with a piecewise-linear reference whose
every corner is a breakpoint.

Every transistor of the loop costs time at every step, and a step of the whole loop takes tens of
milliseconds, so 160 reference cycles on transistors take well over 30 minutes a corner. CI
therefore uses the specification's two-run form, and each figure names its run:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| transistor | every analog block as transistors, logic through d_cosim | 10 reference cycles from near lock | `count_errors`, `correction_sign`, `code_changes_in_window`, `transistor_share_clearance_ns` |
| settling | oscillator and divider behavioural, fitted at the corner; detector, pump, DAD, comparator, filter and bias as transistors; the same logic | 160 reference cycles | `locked`, `lock_mean_ps`, `lock_drift_ps`, `slips`, `share_clearance_ns` |

The behavioural oscillator is a d_osc whose frequency follows the band's curve from step 1 with
straight segments, as the model's oscillator does, so its edges are digital events. The
behavioural divider (`rtl/divider_model.sv`) counts those edges,
loads the modulus with the latency that `rtl/pll_pkg.sv` defines (two), and gives div, win and
share the transistor divider's timing on both VCO edges, delayed by the retiming delay measured in
the transistor run. `locked_from_transistors` prints 0 for this form.

`make loop-full` runs the whole loop on transistors for 160 reference cycles (`LOOP_FULL=1`), and
then every figure, `locked` included, comes from transistors and `locked_from_transistors` prints 1.
The settling run's mean error still drifts by about 0.3 ns between 1.2 and 2.4 µs, while C1
settles with the filter's zero (R1·C1 is 0.78 µs), so the run is not shortened below 160 cycles.
At 3.2 µs the two lock windows differ by less than 10 ps.

## Simulation time

Both runs carry the co-simulated logic, so ngspice lowers trtol to 1 unless `xtrtol` is set. Over
30 cycles of the settling run at tt, `xtrtol` 3 cut the steps from 9,808 to 6,591 and moved no
divider edge by more than 23 ps and vctrl by no more than 0.1 mV, while `xtrtol` 7 (4,585 steps)
moved the edges by up to 79 ps. Both runs use 3.

The transistor run steps at its ceiling most of the time, because the ring and the divider never
rest. The ceiling is 32 ps, 50 steps a VCO period at 617.28 MHz. At ff it took 10,885 steps for
its 44 ns of power-up and ten cycles in the CI run of d78b753, 895 a reference cycle after the
start against 625 at the ceiling alone.

The settling run took 221 steps a reference cycle at ff in the same run. The behavioural
oscillator does not set them. Its edges are digital events that reach the analog solver only when
the logic's outputs change, and from 11.5 to 16.5 ns after the reference edge the run takes 1 ns
steps through six oscillator periods. The steps come in bursts of 10 to 40 ps wherever a
transistor block switches:

| Event in a reference cycle (ff, cycle 100) | Steps |
|---|---|
| reference rising edge and the detector's pulses | 40 |
| window closing, div falling and the DAD codes changing | 50 |
| share rising and the comparator's decision | 25 |
| share falling | 25 |
| reference falling edge | 20 |
| window opening | 35 |
| quiet spans between them | 25 |

Each bridge output and each corner of the reference is a breakpoint, after which ngspice restarts
at a tenth of the last step, but the kit buffers behind them switch in tens of picoseconds and hold
the step down anyway. The first 0.25 µs of that settling deck, rerun alone, spent 78% of its time
loading the devices, with 4.6 Newton iterations a timepoint and 24% of the timepoints rejected.
Raising `itl4` to 20 or 40 left every count unchanged. `xtrtol` 5 and 7 cut the iterations by 8%
and 13% and moved the divider edges by up to 50 ps over those ten cycles, and `.option bypass=1`
cut the load time by 16 to 38% against two runs without it on the shared machine, but moved the
edges as much. The run keeps its settings until a whole run shows that the lock figures hold.

The table gives the cost of the three runs that the loop rows need, in single-core CPU minutes and
steps. "Before" is the CI run of d78b753, with a separate 90 ns start run, and "now" is
`signoff sim signoff/pll.toml loop --corner C` with the start found inside the transistor run.
The settling runs took the same steps in both, yet 10 to 31% more CPU now, because other runs
shared the machine, so the steps are the fairer measure.

| Run | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| start run | 2.37 min, 3,525 steps | none | 2.29 min, 3,259 steps | none | 3.62 min, 3,925 steps | none |
| transistor run | 6.50 min, 9,585 steps | 6.06 min, 10,202 steps | 5.26 min, 8,794 steps | 5.06 min, 9,362 steps | 7.82 min, 10,885 steps | 9.08 min, 11,587 steps |
| settling run and its start run | 10.15 min, 34,875 steps | 11.22 min, 34,838 steps | 9.60 min, 32,943 steps | 12.58 min, 32,935 steps | 11.06 min, 35,971 steps | 13.58 min, 36,002 steps |
| sum | 19.02 min | 17.28 min | 17.15 min | 17.64 min | 22.50 min | 22.66 min |

The transistor side now takes 22% fewer steps at every corner. At the CI run's cost a step, ff
would come to about 8.3 minutes for the transistor run and 19.4 for the sum, against 14 aimed at.
The rest lies in the settling run, whose steps the switching events set.

## Sampled filter

The pump and the DAD drive a sampling capacitor Cs at node `pump`, and the share switch connects it
to the filter's input `filt` for one VCO period in each reference cycle, after every pulse of the
cycle has ended. The filter behind `filt` is the third-order filter of the continuous design, with
C2 reduced by Cs. The comparator compares pump with filt as share rises, and the switch closes
about 0.24 ns later through a kit NAND (share and share_en), a buffer and two inverters, so that
the comparator decides before charge moves.

| Element | Value | Reason |
|---|---|---|
| Cs | 2.35 pF MIM plus about 0.2 pF of pump, DAD and wire | the largest value that kept 61° of margin at the fast corner on an earlier filter, a fit not rerun since; the least margin at ff is now 60.28° (model bench, CI run of ce66090, schematic) |
| R1 | 3.45 kΩ | closed-loop bandwidth near 2 MHz at typical with k = 0.63 per volt and Icp = 93.4 µA (model bench, CI run of ce66090, schematic) |
| C1 | 244 pF | zero at 0.19 MHz, about seven times below the crossover |
| C2 | 2.9 pF | 5.4 pF with Cs, as the continuous filter |
| R3, C3 | 8.6 kΩ, 0.66 pF | with the oscillator's tuning gate (60 to 100 fF) a third pole near 25 MHz at typical, about 20 times the crossover, where the tuning path's own pole (lag 1.1 to 4.7 ns in the same run) already costs 1 to 3 degrees |
| share switch | 20 µm low-Vt NMOS and 60 µm PMOS | about 220 Ω at mid window (typical) |

The values are fitted with the discrete-time model of the loop in `noise.py`, which integrates the
filter exactly between the cycle's charge, the share (one VCO period) and the next cycle, carries
the tuning path's measured lag, and reads the open-loop gain on the unit circle. Its bandwidth and
margin at each corner, lock point and window end are in the results of the characterization and
noise budget document. C2 hardly matters once Cs is shared into it every cycle; Cs itself sets the
share pole. R1 and C1 are refitted to the measured k whenever the oscillator changes.

The switch is the weak part of the filter. A transmission gate at mid rail is barely on at 1.8 V,
so Ron times Cs is about 0.53 ns against the 0.25 ns (a fifth of a period at 800 MHz) that a
complete transfer would need. The `lpf` bench shows 4.5% of a 100 mV difference left after one
period at 800 MHz and about 1% at 617 MHz. The remainder is a linear carry-over that moves the
share pole slightly, and it does not depend on q.

## Share clearance

`share_clearance_ns` is the smallest time between a share pulse and any pump or DAD current (up, dn
or the gated window high, each at vdd/2) over the last 64 reference cycles of the settling run.
An overlap counts as negative. `transistor_share_clearance_ns` is the same figure over the ten
cycles of the transistor run after reset. The row `share_clearance` asks for at least 0.5 ns. Note
that the transistor run's figure covers acquisition only. The modulator holds 12 for its first nine
cycles after reset, so the error grows to about −4.6 ns before the first large modulus, and the
longest pulses then reach into share (−0.09 ns at tt). No row judges that figure.

## Model against transistors

`model_agreement` compares the loop model with the settling run after the same phase step: the
reference's first edge 2 ns after the divider's, from the same preset codes and voltages. For each
run the mean time error is taken over the reference cycles within 80 ns of 0.25, 0.5 and 1 µs after
the step, and the figure is the largest difference between model and transistors at those three
points, as a percentage of the 2 ns step. `pllmeas.loop.step_response` turns a run's edges into its
record of (time after the step, time error), and `pllmeas.loop.model_error_pct` compares two records.

The model's step is run from the parameter file of the bench's own characterization, at the same
band and voltage as the preset, and with nominal pump devices like the transistors. The ten-cycle
transistor run and the settling run then agree within 0.15 ns over their ten common cycles at tt,
so the settling run stands for the transistors, and the remaining difference lies in the model (see
the loop failure notes).

## Lock criterion

The time error of a reference cycle is the divider's rising edge minus the reference's rising edge,
both at vdd/2 on the detector's inputs. A reference edge with no divider edge, or with two, within
half a reference period is a slip. The loop is locked when all of these hold over the last 64
reference cycles of the run:

| Condition | Limit |
|---|---|
| slips | 0 |
| mean error of the last 32 cycles minus the mean of the 32 before | within 0.2 ns |
| mean error of the last 32 cycles | within 1 ns of zero |

A fractional channel dithers the divider edge by up to two VCO periods (3.2 ns at 617.28 MHz), so
single cycles are not compared, only 32-cycle means. The mean of a 32-cycle window of a second
difference moves by at most 2/32 of a VCO period (0.1 ns), which the 0.2 ns limit allows.

## Count and correction

`count_errors` counts divider periods after the logic's reset whose number of VCO rising edges
(outp − outn crossing zero) differs from the modulus applied. The divider loads p[4:0] as win
rises, so the period from divider edge j to j + 1 runs at the modulus that p[4:0] held at edge
j − 1 (a latency of two).

`code_changes_in_window` counts DAD code changes, after the logic's reset, that fall inside a
window or within 0.3 ns after it closes. div falls with the window, and the logic changes the codes
about 0.7 ns later, so it must be zero.

`correction_sign` is 1 when the charge stored on Cs, C1, C2 and C3 (their values from the
characterization) over the first four reference cycles, taken 8 ns before each reference edge
where no pulse, window or share is active, has the sign that undoes the initial error: a divider
edge that is early needs negative charge, which lowers the oscillator's frequency.

## Results

These come from `signoff sim signoff/pll.toml loop --corner C` on the schematic, with the start
found inside the transistor run, on the working tree after 6e6df59. The transistor and settling runs are
described above, and every run started from the characterization's lock point.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl_lock | 6, 0.8170 V | 6, 0.8345 V | 5, 0.9543 V |
| kvco_per_v | 0.5864 | 0.4268 | 0.7233 |
| icp_up_ua, icp_dn_ua | 93.77, 93.73 | 101.59, 101.97 | 91.40, 90.75 |
| transistor_start_ns (transistor run) | 54.83 | 54.98 | 61.08 |
| initial_error_ns (transistor run) | −2.114 | −2.148 | −2.085 |
| count_errors, periods counted (transistor run) | 0, 8 | 0, 8 | 0, 8 |
| correction_sign, correction_charge_fc (transistor run) | 1, −796.2 | 1, −904.3 | 1, −779.4 |
| divider_delay_ps (transistor run) | 526.2 | 606.1 | 465.1 |
| code_changes_in_window (transistor run) | 0 | 0 | 0 |
| transistor_share_clearance_ns | −0.093 | −0.865 | 0.340 |
| locked, slips (settling run) | 1, 0 | 1, 0 | 1, 0 |
| lock_mean_ps, lock_drift_ps (settling run) | −301.1, 5.1 | −295.2, −9.0 | −330.1, 24.1 |
| share_clearance_ns (settling run) | 0.726 | 0.671 | 0.765 |
| loop_step at 0.25, 0.5, 1 µs (settling run), ns | −2.225, 0.627, 0.059 | −2.677, 0.701, 0.027 | −1.759, 0.691, −0.132 |
| model_error_pct | 44.82 | 49.16 | 32.19 |

Against the CI run of d78b753 the initial error moved by 9 to 22 ps and the correction charge by
0.5 to 1.3%, because the reference now starts one divider period later and its edges are found
by the time step. Every settling-run figure stayed within 0.6 ps of lock mean and 1 ps of drift,
and `model_error_pct` within 0.2. The loop locks with no slip and no count error at every corner,
and the correction has the right sign. It settles with a mean error of about −0.3 ns, and
`model_agreement` misses its 20% at every corner. The loop failure notes give the causes.

Those runs came before the model's window term, the settling run's code delay and the refitted
filter. In the CI run of f8c07b1 the settling run locks with a mean error of +41.6, −13.9 and
−68.1 ps at tt, ss and ff, and `model_agreement` reads 13.71, 19.14 and 12.01%.
