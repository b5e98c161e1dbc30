# Closed loop in transistors

The `loop` bench closes the whole synthesizer in ngspice with every analog block as transistors and
the div-domain logic running through d_cosim. It first characterises the blocks at the corner, then
starts the loop from preset codes and voltages with a known phase error and runs it until it has
settled and held.

## Sequence

1. The oscillator is run at vctrl = 0.9 V with the divider and output buffer as its loads, band by
   band in a bisection, and the band whose mid-window frequency lies nearest 617.28 MHz is preset.
2. That band's tuning curve is taken at seven control voltages from 0.55 to 1.25 V. The lock
   voltage is interpolated on it and refined by one secant step of ±20 mV, which also gives Kvco.
3. The pump's up and down currents are measured with the filter node held at the lock voltage.
4. The loop starts with the hold switches open, the filter's nodes (pump, filt, the zero node and
   vctrl) at the lock voltage, the logic in reset and the reference held low. The reference-domain
   codes are held by kit tie cells: force 0, share_en 1, hold 0, updn, ofs and gain at 16, and the
   band from step 1. The detector enable pfd_en comes from a kit buffer. A 120 ns run with the reference off and the logic in reset finds
   the divider's edges. Its first periods after power-up are irregular (21, 4 and 12 VCO periods
   at tt, the third with a short window), so the run proper starts at the first divider edge that
   lies between two periods of the nominal length. The detector enable rises 3 ns before that edge,
   the reference's first edge comes 2 ns after it, and the logic leaves reset 1 ns after div falls.
   The loop therefore starts with the divider 2 ns early and nothing fired into the filter
   before.

Every transistor of the loop costs time at every step, and a step of the whole loop takes tens of
milliseconds, so 160 reference cycles on transistors take well over 30 minutes a corner. CI
therefore uses the specification's two-run form, and each figure names its run:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| transistor | every analog block as transistors, logic through d_cosim | 10 reference cycles from near lock | `count_errors`, `correction_sign`, `code_changes_in_window`, `transistor_share_clearance_ns` |
| settling | oscillator and divider behavioural, fitted at the corner; detector, pump, DAD, comparator, filter and bias as transistors; the same logic | 160 reference cycles | `locked`, `lock_mean_ps`, `lock_drift_ps`, `slips`, `share_clearance_ns` |

The behavioural oscillator is a d_osc whose frequency follows the tuning curve measured in step 2,
so its edges are digital events and the analog solver steps only at the detector's, the DAD's and
the share switch's edges. The behavioural divider (`rtl/divider_model.sv`) counts those edges,
loads the modulus with the latency that `rtl/pll_pkg.sv` defines (two), and gives div, win and
share the transistor divider's timing on both VCO edges, delayed by the retiming delay measured in
the transistor run. `locked_from_transistors` prints 0 for this form.

`make loop-full` runs the whole loop on transistors for 160 reference cycles (`LOOP_FULL=1`), and
then every figure, `locked` included, comes from transistors and `locked_from_transistors` prints 1.
A linear model of the loop settles a 2 ns step to within 0.2 ns in about 0.75 us, so the last two
lock windows of 160 cycles are well past settling.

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
cycles of the transistor run after reset. The row `share_clearance` asks for at least 0.5 ns.

## Model against transistors

`model_agreement` compares the loop model with the settling run after the same phase step: the
reference's first edge 2 ns after the divider's, from the same preset codes and voltages. For each
run the mean time error is taken over the reference cycles within 80 ns of 0.25, 0.5 and 1 µs after
the step, and the figure is the largest difference between model and transistors at those three
points, as a percentage of the 2 ns step. `pllmeas.loop.step_response` turns a run's edges into its
record of (time after the step, time error), and `pllmeas.loop.model_error_pct` compares two records.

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

`correction_sign` is 1 when the charge stored on Cs, C1, C2 and C3 over the first four reference
cycles, taken 8 ns before each reference edge where no pulse, window or share is active, has the
sign that undoes the initial error: a divider edge that is early needs negative charge, which lowers the
oscillator's frequency.

## Results

These come from `signoff sim signoff/pll.toml loop --corner C` with the sampled filter on
2026-12-20, on the schematic, on a machine shared with other simulations. The tt and ff runs used
the first form of the start procedure (the detector enabled before the first divider edge that
starts a period of the nominal length), and the ss run used the older start that follows the
divider's first two edges. Both are described in the loop failure notes. The ff count below is
taken from the first divider edge between two nominal periods, as the bench now does; counted from
the earlier edge it read 1, a power-up period of 4 VCO cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl_lock | 6, 0.775 V | 6, 0.783 V | 5, 0.921 V |
| kvco_per_v | 0.597 | 0.434 | 0.738 |
| icp_up_ua, icp_dn_ua | 93.9, 93.9 | 101.8, 102.2 | 91.6, 90.9 |
| count_errors (transistor run) | 0 | 0 | 0 |
| correction_sign (transistor run) | 1 | 0, start not valid | 1 |
| code_changes_in_window (transistor run) | 0 | 0 | 0 |
| locked (settling run) | 1 | 1 | 1 |
| lock_mean_ps, lock_drift_ps (settling run) | −235.5, −0.9 | −200.3, −18.5 | −256.3, 24.1 |
| share_clearance_ns (settling run) | 0.737 | 0.680 | 0.766 |
| transistor run, steps and minutes | 16,623, 9.2 | 12,604, 8.4 | 16,912, 10.7 |
| settling run, steps and minutes | 50,894, 17.3 | 47,830, 17.5 | 53,485, 18.3 |

The ten-cycle transistor run was then repeated at tt with the bench's present start procedure and
the divider's delayed share (a scratch script calling the bench's own deck and figure functions,
with the band and lock voltage of the tt run above). It gave count_errors 0 over 7 periods,
correction_sign 1 (−606 fC after a −2.09 ns start), code_changes_in_window 0 and
transistor_share_clearance_ns 0.803, in 16,173 steps and 8.3 minutes. Before share was delayed the
same figure read 0.49 ns.

The whole bench took 38 minutes of wall time at tt. The settling run's clearance is set by the end
of the window and the start of share, half a VCO period apart in the behavioural divider. The
loop settles with a mean error of −0.2 to −0.26 ns at every corner, which the static phase error
bench should explain before the corners are closed.

