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
