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
4. The loop starts with the hold switch open, the filter's nodes at the lock voltage, the band and
   gain code held by kit tie cells, the logic in reset and the reference held low. A short run finds
   the first divider edge. The run proper releases reset 1 ns after div first falls and places the
   reference's first edge 2 ns after div's first edge, so the loop starts with the divider 2 ns
   early.

Every transistor of the loop costs time at every step, and a step of the whole loop takes tens of
milliseconds, so 160 reference cycles on transistors take well over 30 minutes a corner. CI
therefore uses the specification's two-run form, and each figure names its run:

| Run | Blocks | Length | Figures |
|---|---|---|---|
| transistor | every analog block as transistors, logic through d_cosim | 10 reference cycles from near lock | `count_errors`, `correction_sign`, `code_changes_in_window` |
| settling | oscillator and divider behavioural, fitted at the corner; detector, pump, DAD, comparator, filter and bias as transistors; the same logic | 160 reference cycles | `locked`, `lock_mean_ps`, `lock_drift_ps`, `slips` |

The behavioural oscillator is a d_osc whose frequency follows the tuning curve measured in step 2,
so its edges are digital events and the analog solver steps only at the detector's and the DAD's
edges. The behavioural divider (`rtl/divider_model.sv`) counts those edges, loads the modulus with
the transistor divider's latency of two, and gives div and win the same timing, delayed by the
divider's retiming delay measured in the transistor run. `locked_from_transistors` prints 0 for
this form.

`make loop-full` runs the whole loop on transistors for 160 reference cycles (`LOOP_FULL=1`), and
then every figure, `locked` included, comes from transistors and `locked_from_transistors` prints 1.
A linear model of the loop settles a 2 ns step to within 0.2 ns in about 0.75 us, so the last two
lock windows of 160 cycles are well past settling.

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
window or within 0.3 ns after it closes. The logic changes the codes about 1 ns after div falls,
two VCO periods after the window closes, so it must be zero.

`correction_sign` is 1 when the charge on C1 after the first four reference cycles has the sign
that undoes the initial error: a divider edge that is early needs negative charge, which lowers the
oscillator's frequency.
