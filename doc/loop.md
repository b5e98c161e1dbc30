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
   band from step 2. The detector enable pfd_en comes from a kit buffer. A 90 ns run with the
   reference off and the logic in reset finds the divider's edges, and a 130 ns run follows only
   where the short one holds no usable edge. The divider's first periods after power-up are
   irregular (about 17 and 4 VCO periods at tt, the second with a short window), so the run proper
   starts at the first divider edge that lies between two periods of the nominal length. The
   detector enable rises 3 ns before that edge, the reference's first edge comes 2 ns after it,
   and the logic leaves reset 1 ns after div falls. The loop therefore starts with the divider
   2 ns early and nothing fired into the filter before.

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
rest. The ceiling is 32 ps, 50 steps a VCO period at 617.28 MHz. The settling run steps to every
edge of the behavioural oscillator (about 25 a reference cycle), because the logic takes them as
events, and in bursts of 20 to 60 steps at the detector's pulses, the DAD code change, the window,
share and the comparator, and both reference edges.

| Step of the bench at tt | Before | Now |
|---|---|---|
| oscillator and pump of the bench's own | 4 min | none |
| characterization | 12 min, with the pump's mismatch samples | 4.0 CPU minutes |
| start run | 4.5 min, 120 ns | 90 ns, 2.3 CPU minutes |
| transistor run | 15,792 steps, 11.3 min | 9,587 steps, 5.1 CPU minutes |
| settling run | 51,431 steps, 19.4 min | 34,413 steps, 12.0 CPU minutes |

The "before" column is the wall time of the CI run of a16b1c2 and the "now" column the CPU time of
`signoff sim signoff/pll.toml loop --corner tt`, both on a machine shared with other runs.

## Sampled filter

The pump and the DAD drive a sampling capacitor Cs at node `pump`, and the share switch connects it
to the filter's input `filt` for one VCO period in each reference cycle, after every pulse of the
cycle has ended. The filter behind `filt` is the third-order filter of the continuous design, with
C2 reduced by Cs. The comparator compares pump with filt as share rises, and the switch closes
about 0.24 ns later through a kit NAND (share and share_en), a buffer and two inverters, so that
the comparator decides before charge moves.

| Element | Value | Reason |
|---|---|---|
| Cs | 2.35 pF MIM plus about 0.2 pF of pump, DAD and wire | largest value that keeps 61° of margin at the fast corner |
| R1 | 2.8 kΩ | closed-loop bandwidth 1.97 MHz at typical with k = 0.60 per volt and Icp = 93.5 µA |
| C1 | 285 pF | zero at 0.2 MHz, six times below the crossover |
| C2 | 2.9 pF | 5.4 pF with Cs, as the continuous filter |
| R3, C3 | 10 kΩ, 1.07 pF | third pole twelve times above the crossover |
| share switch | 20 µm low-Vt NMOS and 60 µm PMOS | about 220 Ω at mid window (typical) |

We fitted the values with a discrete-time model of the loop that integrates the filter exactly
between the cycle's charge, the share (one VCO period at 5 ns) and the next cycle, and reads the
open-loop gain on the unit circle. With the characterisation's figures (k and Icp of 0.44 per volt
and 101.5 µA at ss, 0.60 and 93.5 µA at tt, 0.75 and 90.9 µA at ff) it gives:

| Case | Closed-loop bandwidth | Phase margin | Peaking |
|---|---|---|---|
| ss, lock point | 1.52 MHz | 64° | 1.3 dB |
| tt, lock point | 1.97 MHz | 63° | 1.1 dB |
| ff, lock point | 2.46 MHz | 61° | 1.0 dB |
| ss, top of the window (k = 0.38) | 1.28 MHz | 64° | 1.5 dB |

C2 hardly matters once Cs is shared into it every cycle; Cs itself sets the share pole. At
Cs = 3.5 pF the fast corner falls to 57°, and at 5 pF to 47°. The loop-gain spread over the corners
(third review, finding 29) still puts the top of the window at ss below 1.5 MHz, which the model's
`bandwidth` row will show. R1 and C1 are refitted to the measured k whenever the oscillator changes.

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

These come from `signoff sim signoff/pll.toml loop --corner C` on the schematic, with the bench as
it is now, on a machine shared with other simulations. They were taken before the pump's four-unit replica, the stiffer vmid follower and the 30 ns
forced pulse went in, and the README gives the figures of the CI run on the final circuits. The transistor and settling runs are
described above, and every run started from the characterization's lock point.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl_lock | 6, 0.817 V | 6, 0.835 V | 5, 0.954 V |
| kvco_per_v | 0.586 | 0.427 | 0.723 |
| icp_up_ua, icp_dn_ua | 93.8, 93.7 | 101.5, 102.0 | 91.4, 90.7 |
| initial_error_ns (transistor run) | −2.10 | −2.13 | −2.08 |
| count_errors, periods counted (transistor run) | 0, 8 | 0, 8 | 0, 8 |
| correction_sign, correction_charge_fc (transistor run) | 1, −786 | 1, −816 | 1, −777 |
| code_changes_in_window (transistor run) | 0 | 0 | 0 |
| locked (settling run) | 1 | 1 | 1 |
| lock_mean_ps, lock_drift_ps (settling run) | −299.9, 6.5 | −293.7, −11.0 | −322.1, 24.6 |
| share_clearance_ns (settling run) | 0.726 | 0.669 | 0.765 |
| model_error_pct | 44.73 | 48.96 | 32.62 |
| steps, transistor and settling runs | 9,587, 34,413 | 8,796, 32,633 | 10,882, 35,539 |
| CPU minutes: characterization, start, transistor, settling, whole bench | 4.0, 2.3, 5.1, 12.0, 23.4 | 4.4, 2.1, 5.1, 10.1, 21.7 | 6.2, 3.3, 8.3, 14.1, 31.8 |

The loop locks with no slip and no count error at every corner, and the correction has the right
sign. It settles with a mean error of about −0.3 ns, and `model_agreement` misses its 20% at every
corner. The loop failure notes give the causes.
