# Multi-modulus divider

The divider (`circuits/mmd.spice`) counts the ring's clock down by the modulus on p[4:0], from 7 to
31, and gives the detector its `div` edge, the DAD its `win` window, and the sampled filter and
comparator their `share` pulse. It contains a differential-to-CMOS input stage, a chain of four
TSPC 2/3 cells with range extension, a 5-bit modulus register and a retiming chain of five
flip-flops on both phases of the VCO clock. Everything is hand-written transistors, with no kit
cells.

| Port | Direction | Meaning |
|---|---|---|
| clk, clkb | in | two complementary ring nodes, about 0 V to 1.25 V |
| p4 .. p0 | in | modulus, full-swing from kit buffers |
| div | out | divided clock, rises on a falling VCO edge, 2.5 VCO periods high |
| win | out | DAD window, five VCO periods centred on div's rising edge |
| share | out | sampling switch and comparator clock, one VCO period from 3 periods after div rises |
| vdd, vss | supply | |

## Input stage

The ring nodes never reach the rails, so a self-biased complementary pair (NMOS and PMOS pairs
sharing one gate bias taken from their own left branch) turns the difference into a CMOS clock.
Two inverters then drive cell 0 and the retiming flip-flops on the rising edge, and a third
inverter gives the inverted clock for the two flip-flops of the falling edge.

## Flip-flops

Every flip-flop is a true single-phase-clock (TSPC) flop. Its first stage is a static gate that
computes the next state with the clock PMOS in its pull-up, so the gate is transparent while the
clock is low. The second stage is precharged while the clock is low and evaluates on the rising
edge, and the third stage passes the result to the output while the clock is high. Each first
stage is an inverting gate, so a flop stores the complement of the signal it is named after (fb,
mb, ab, cb, shareb), and an inverter gives the true signal. The delay flops of the retiming chain
(`mmd_shift`) have a plain clocked inverter as their first stage.

The clock PMOS of each first stage sits next to the stage output. At the supply end, the node
inside the PMOS stack would share its charge with a low output once the clock is high, and in the
first schematic run this lifted the node to 0.75 V and flipped cell 3's mod output back within
one period. The clocked inverters of the register and the hold latches have their clock devices
next to the output for the same reason.

## Chain

Cell i is clocked by the `f` output of cell i−1 (cell 0 by the VCO clock). Its two flops hold
(f, m) and step through three states:

| State | f | m | Next |
|---|---|---|---|
| decide | 0 | 0 | swallow request if mi is high, otherwise pass |
| swallow request | 1 | 1 | pass if p is set, otherwise decide |
| pass | 1 | 0 | decide |

So a cell divides by 2, or by 3 once per cycle of the cell above when p is set. The m output is
high for one input period after a decision with mi high, and that pulse runs down the chain to
cell 0, whose m output (m0) ends the divider cycle. With all four cells active the modulus is
16 + 8p3 + 4p2 + 2p1 + p0. Cell 3 is only needed for 16 to 31 and cell 2 for 8 to 31.

The cell reads p one input period after its decision rather than at the decision. This keeps the
state in which a cell waits (swallow request) independent of p, so a waiting cell needs no preset.

## Range extension

A cell that is not needed stops in the swallow-request state: its hold condition is
m AND (p4 = p3 = 0) for cell 2 and m AND (p4 = 0) for cell 3. The cell's clock is then gated low,
so its m output stays high and makes the cell below it the last of the chain. Keepers (weak
inverters, L = 1 µm) hold the outputs of cells 2 and 3, because a TSPC output floats while its
clock is low.

Each clock gate is a latch and a NOR. Cell 2's latch is open while f1 is low, so a release while f1
is high waits for the next rising edge, exactly as an ungated cell would. Cell 3's latch is open
while f2 is low and also while cell 2 sits in its swallow request. When both upper cells wait and
the new modulus needs all four, the release therefore gives cell 3 one clock edge at once. That
edge is the step cell 3 needs to stand where it would be in a steady four-cell chain, so the
period in which the chain length changes still counts exactly. An active cell 2 is never in its
swallow request at the moment the register loads, so cell 3 then sees no extra edge.

A cycle-level model of the chain with these rules (a scratch script, not kept in the project) gave
no miscount over all 21,952 sequences a, b, c, a of moduli from 4 to 31, and it never found an
active cell 2 in its swallow request when the register loaded.

## Modulus register and latency

The register is five clocked inverters open while `load` is high, which is the first four periods
of `win`. p[4:0] changes only after `div` falls, a period after `load` has closed, so the register
takes the same value as a flop on `load`'s rising edge would, and its output node is dynamic for at
most one divider cycle. The hold conditions follow the register at once, so the upper cells are
released (or stopped at their next swallow request) as `win` rises. The first clock edge of cell 2
after that comes at least one VCO period later. The contract is:

A modulus written after div's falling edge k sets the period from div's rising edge k + 2 to
k + 3 (L = 2).

The latency cannot be one period because the last cell of a four-cell chain decides 14 VCO periods
before the output edge. The register needs p[4:0] stable from the first rising edge of `win` after
the write until `load` falls. With modulus 7 that leaves two VCO periods after div falls, 1.6 ns at
the ring's top frequency at ff, of which the logic uses about 1 ns.

## Output timing

m0, the mod output of cell 0, rises on VCO edge k and ends the divider cycle. Three flops on the
rising edge (a, b, c) form a one-shot Johnson counter that steps through 100, 110, 111, 011, 001
and back to 000, and two flops on the falling edge follow c (d) and mark the period after the
window (share). The outputs are gates on these states:

| Signal | Logic | High from | Low from |
|---|---|---|---|
| win | a or c | k + 1 | k + 6 |
| div | d and c | k + 3.5 | k + 6 |
| share | flop, d and not c | k + 6.5 | k + 7.5 |
| load | a or b | k + 1 | k + 5 |

The window therefore opens 2.5 periods before div rises and closes 2.5 periods after it, and
`share` runs from 3 to 4 periods after div rises. The next window opens at k + M + 1, so with
modulus 7 `share` ends half a period before it. The counter needs a modulus of 7 or more, because
a new m0 must not arrive before the counter is back at 000. An illegal power-up state of the
counter clears itself within three periods, but the divider has no reset, and its first periods
after power-up are irregular (21 and 4 VCO periods in the loop bench at tt) until the chain has
loaded a valid modulus. The detector must therefore stay disabled until then. `win` leaves through a 1.5/3 µm
inverter for the DAD switches, and `div` and `share` through 1/2 µm inverters. Two slow
inverters before share's output stage hold it back by about 0.3 ns, because the window's fall
passes through more gates than share's rise.

## Results

The testbench (`benches/mmd.sp`) runs the ring oscillator at band 7 with vctrl at 1.25 V through
10 kΩ, its reference current from the `bias` block, 15 fF on each ring output for the output
buffer, and the divider behind it with estimates of its loads on div, win and share. After a short
run that measures the ring's frequency, it steps through the modulus sequence with steps of a 25th
of a VCO cycle and stops 460 cycles after the start. The sequencer's XSPICE devices would make
ngspice cut trtol from 7 to 1, which tied the steps to the edges at about 57 a cycle, so the deck
keeps the default. The sequence is 20, 20,
20, 7, 7, 20, then down from 19 to 7 and up from 8 to 19 (425 cycles). Every period from the
second written 20 on is checked, so the checked periods contain the jumps 7→20, 20→7, 7→7 and
20→20, and every modulus is entered from a smaller one (except 7) and from a larger one (except
20). Each period from `div` rising edge to rising edge is counted in ring cycles and compared
with the modulus written two periods earlier. The post-processing fails if any of these moduli or
entries is missing or if the record ends before the sequence does. The first two periods after
power-up are not checked, and the output timing leaves out the first four cycles. The same record gives the output timing of every
checked cycle in VCO periods from div's rising edge. The power run then takes the band nearest
800 MHz at mid window, trying bands downwards from 7 until one runs below 800 MHz, and sets vctrl by
interpolating between the window ends. The power is the mean from 40 to 100 ns, which at 800 MHz
falls in the first three periods of 20.

| Corner | Ring top frequency | Periods checked | Miscounts | Divider power | Run time |
|---|---|---|---|---|---|
| tt | 939 MHz | 31 | 0 | 0.474 mW at 797 MHz | 264 s |
| ss | 891 MHz | 30 | 0 | 0.449 mW at 805 MHz | 224 s |
| ff | 1034 MHz | 31 | 0 | 0.596 mW at 786 MHz | 314 s |

| Corner | win opens before div | win closes after div | share from | share to | share to the next window |
|---|---|---|---|---|---|
| tt | 2.40 to 2.42 T | 2.61 to 2.63 T | 3.21 to 3.23 T | 4.24 to 4.26 T | 0.35 T |
| ss | 2.40 T | 2.62 to 2.63 T | 3.28 to 3.29 T | 4.34 T | 0.26 T |
| ff | 2.42 to 2.44 T | 2.59 to 2.60 T | 3.17 to 3.18 T | 4.18 to 4.20 T | 0.39 T |

The window is late by about 0.1 T against the ideal 2.5 T on each side, because div's rising edge
comes through the inverted clock, a flop and a NAND gate while win's edges come through a NOR
gate on the rising clock. At 617 MHz that is about 0.06 T, and the window still encloses every
detector pulse with at least 0.4 T to spare. The last column is the case of modulus 7 at the
ring's top frequency. In the loop, modulus 7 occurs only near 549 MHz, where the same delays leave
about 0.64 ns. The ranges are the scatter over the checked cycles, about half a time step.

Schematic, `signoff sim -j 1 signoff/pll.toml mmd --corner tt` and the same at ss and ff, one core
on a shared machine. The run time is CPU time. At ss the period of 19 held after the sequence does
not close before the run ends, so one period fewer is checked there.
