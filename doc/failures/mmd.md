# Divider: failures met during design

## Range extension by OR gates miscounts at a chain-length change
The usual extension forces the mod input of the last active cell high through an OR gate with the
inverted upper p bits and lets the unused cells run free. A cycle model of the chain showed that
every period in which the number of active cells changes comes out wrong (7 to 8 gave 12, 8 to 16
gave 24, 16 to 15 gave 8). The base of a period comes from when the last active cell next decides,
and a free-running upper cell has no defined phase. The upper two cells now have a hold flag. A
cell that decides while it is not needed stays in its post-decision state with mod high, which
also replaces the OR gate. It is released with the state it would have in steady operation.

## Cell 3 stepped on when it should stay held
The first hold model moved cell 3 one step on whenever cell 2 was held and p2 was 0. That state is
only right when the new modulus needs all four cells. From 7 to 8..11 cell 3 left its hold and the
period read 24. The step is now taken only with p4 set.

## Cell 3 released before the edge that ends cell 2's swallow
The first schematic run at typical counted 23 instead of 15 twice, each time for a modulus 15
followed by one of 16 or more. With p2, p1 and p0 all set, cell 2 leaves its extra state on a
clock that ripples through three kit flip-flops and arrives about one VCO period after the
register loads. Cell 3 was released by the register at once, so it took that edge as its own and
stepped out of its post-decision state. The release of cell 3 now waits while cell 2 is in its
extra state, and cell 3 then clears its hold on that edge itself. Cell 2's release waits on cell 1
in the same way.

## Cell 3 kept back when both upper cells were released together
With that change the next typical run counted 12 instead of 20 for the jump from 7 to 20. Cell 2
leaves its hold in its extra state there, because it stands for the swallow of the coming cycle,
and the release of cell 3 then waited for cell 2 to leave that state and missed the edge on which
cell 3 has to step on. The release of cell 3 is no longer gated while cell 2 is itself held,
since cell 3 stays forced until cell 2 lets go in any case.

## One period of latency is not possible
The last cell of a four-cell chain decides 14 VCO periods before the output edge, so the moduli
of one period are read over a span that starts before the previous period ends. A modulus written
1 ns after div falls at 1.5 GHz therefore cannot set the very next period. The register loads as
win rises and the contract is L = 2.

## First bench too slow
With 13 ps steps, 60 ns of the bench took 154 s (27 ms a step for 1,026 transistors), so the first
sequence (634 cycles) would have taken about 20 minutes a corner. The sequence was cut to 447
cycles that still hold every modulus and every kind of chain-length change, and the step limit was
raised to 25 ps (27 steps a cycle, enough to count edges).

## State file not found
The d_state sequencer runs in the bench's own run folder, so a relative path to its table failed.
The deck names it through $ROOT.

## Kit flip-flops made the closed loop too slow
The kit version (dfxtp, dfbbp and dfrtp cells with kit gates) came to about 1,030 transistors, and
each transient step cost 27 ms, which the transistor loop cannot afford over microseconds. The
divider was rewritten with TSPC flops and gates of its own, 229 transistors, and the bench now
runs the whole sequence behind the real ring in about 4 minutes at typical.

## Forced states need set and reset on dynamic flops
The kit version held an unused cell in its post-decision state, which depends on p (swallow or
not), so every held flop needed a set and a reset that follow the register. On TSPC flops that
means extra devices on every internal node. The cells now read p one input period after the
decision, so the waiting state (f, m) = (1, 1) is the same for either p and a waiting cell only
needs its clock stopped.

## Waiting cell 3 gave a stale mod pulse after a jump from 4..7 to 16..31
In the cycle model, releasing both upper cells as the register loads counted 8 short for every
jump from the two-cell range to the four-cell range. Cell 2 left its wait, made its next decision
with m3 still high from cell 3's wait, and ended the period one cell-3 step early. Cell 3 must
stand one step further on. Its clock latch is therefore also open while cell 2 waits (m2 high),
so the release gives cell 3 that step at once, while cell 2 holds f2 high.

## Release edges broke the other range changes
An ungated AND clock for cell 2 gave it an extra edge whenever the release came while f1 was high,
and the cycle model then missed most changes from 4..7 to 8..15. Cell 2's gate is latched while f1
is high, and cell 3's is latched while cell 2 passes (f2 high, m2 low).

## Charge sharing in the first stage stopped the chain
The first schematic run at typical gave only three div edges. The clock PMOS of each first stage
sat at the supply end of its stack. Once the clock rose and the stored node was low, the next PMOS
turned on and shared the charged internal node with it, lifting it to 0.75 V. Stage 2 then slowly
discharged and cell 3's mb output rose again within the same clock phase, so m3 never reached
cell 2. The clock PMOS now sits next to the stored node in every first stage, and the clock
devices of the clocked inverters (register and hold latches) sit next to their outputs for the
same reason. The next run counted every period.

## Band search for the power run left a failed measure
The first slow-corner run searched bands 7 to 3 for the one nearest 800 MHz with 30 ns runs and
ten periods after the eighth. Band 3 and band 4 never reached the eighteenth edge, and signoff
rejected the run for the failed measure. Each trial now runs 40 ns and times six periods after the
fourth, and band 3 is left out because 800 MHz never falls in it.

## Share too close to the end of the window
The five-period retiming chain put `share` 3 periods and `win`'s fall 2.5 periods after div's
rising edge by design, but the divider bench at tt measured 2.92 and 2.64 periods
(`share_start_min_periods` and `win_lag_min_periods`), a gap of 0.28 periods instead of half a
period. The window's fall runs through flop c, its inverter, the NOR gate and the output inverter,
while share needs only the inverted clock, its flop and one inverter. In the ten-cycle transistor
loop at tt the gap read 0.49 ns against the 0.5 ns of the share_clearance row, once the DAD's
enable gate had added its delay to the window. Two slow inverters (0.5 µm long) now hold share
back by about 0.3 ns. The bench then gave a gap of 0.60 periods after the window and 0.34 periods
before the next one at modulus 7 and 940 MHz, about 0.64 ns at 549 MHz where modulus 7 occurs, and
the transistor loop at tt gave 0.80 ns.

## Divider bench over its CPU budget
The divider bench took 11.5 minutes a corner in CI, against a share of about 3. The sequence run
went on for 560 cycles, of which the last 113 only repeated a held modulus of 20, and the power
search re-expanded the netlist after every `reset` and tried all four bands. The run now ends one
period of 20 after the sequence (470 cycles after the first 20 ns), its post-processing fails if the
record stops before the last modulus, the band and vctrl of the power runs are set with `alter`, and
the band search stops at the first band below 800 MHz. KLU is on. The bench then took 489 s at tt
(387 s at ss, 648 s at ff) with 0 miscounts over 30 periods, and at tt the output timing is the same
to 0.01 T. The steps are set by the edges (median 17 ps, about 57 a VCO cycle) rather than by the
step limit, so a coarser limit saves nothing, and the 447 cycles of the sequence cost about 400 s by
themselves.

## Divider sequence longer than its coverage needs
The sequence of 447 cycles started with four periods of 20, of which three were never checked,
and several moduli were entered only from a smaller one. The sequence is now 20, 20, 20, 7, 7, 20,
down from 19 to 7 and up from 8 to 19 (425 cycles), and the counts are checked from the third
period after power-up, so every modulus is entered from both sides where it can be and the three
periods of 20 that the power run averages over stay in front. The post-processing fails if an
entry is missing. The search and window-end runs time four periods from the 4th edge and stop at
20 ns. The bench took 464 s at tt (489 s before) and 377 s at ss (387 s), with 0 miscounts over
31 periods, the power unchanged at 0.474 mW (tt) and 0.448 mW (ss) and the output timing the same
to 0.01 T. The edges set the step and not its limit, so the sequence still takes most of the run
and the bench stays above 300 s. The ff corner was not run with this bench.

## Divider bench still over its CPU budget
In the CI run of d78b753 the bench took 7.6 to 12.7 minutes a corner. The sequencer's XSPICE
devices make ngspice cut trtol from 7 to 1 for the whole circuit, so the truncation error rather
than the step limit set the steps (57 a VCO cycle at tt, 65 at ff, 30,815 steps for the long run at
ff). The deck now sets `xtrtol` to 7, the value every other bench of the ring runs with, and the
long run takes 25 to 26 steps a cycle from its limit. It also stops 460 cycles after the start
instead of 20 ns plus 450 cycles, because the sequence's last period closed by cycle 448 at every
corner. With `signoff sim -j 1` the bench took 264 s at tt, 224 s at ss and 314 s at ff, one core
on a shared machine, with 0 miscounts at each corner. The short runs of the ring now read 0.5% lower
at ss and 0.6% higher at ff (ftop 890.8 and 1033.5 MHz against 895.0 and 1027.6), and the divider
power moved by at most 0.4% (0.474, 0.449 and 0.596 mW). The output timing now scatters by up to
0.025 T from cycle to cycle against 0.005 T, which is about half the 0.04 T step limit, and the
worst values moved by at most 0.02 T (share to the next window 0.345, 0.263 and 0.385 T). At ss the
held period of 19 after the sequence no longer closes inside the run, so 30 periods are checked
there instead of 31. The sequence itself is checked in full at every corner.
