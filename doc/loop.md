# Closed loop in transistors

The `loop` bench closes the whole synthesizer in ngspice with every analog block as transistors and
the div-domain logic running through d_cosim. It first characterises the blocks at the corner, then
starts the loop from preset codes and voltages with a known phase error and runs it until it has
settled and held.

## Sequence

1. Each of the eight bands is run at vctrl = 0.9 V with the divider and output buffer as loads. The
   band whose mid-window frequency lies nearest 617.28 MHz is preset.
2. In that band, vctrl is found for 617.28 MHz by interpolation and three secant steps of ±20 mV,
   which also give Kvco at the lock point.
3. The pump's up and down currents are measured with the filter node held at that voltage.
4. The loop starts with the hold switch open, the filter's nodes at the lock voltage, the band and
   gain code held by kit tie cells, the logic in reset for 30 ns, and the reference held low. A short
   run finds the first divider edge. The reference's first edge is then placed 2 ns after it, so
   the run begins with the divider 2 ns early.
5. The loop runs for 160 reference cycles (3.2 us). The linear loop settles a 2 ns step to within
   0.2 ns in about 0.75 us, so the last two lock windows are well past settling.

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
(outp − outn crossing zero) differs from the modulus on p[4:0]. The modulus for the period that
starts at divider edge j is the one on p[4:0] at edge j, because the divider loads p once a cycle
and the logic changes it about 1 ns after div falls.

`correction_sign` is 1 when the charge on C1 after the first four reference cycles has the sign
that undoes the initial error: a divider edge that is early needs negative charge, which lowers the
oscillator's frequency.
