# DAD design failures

## Offset source short against the arrays

The first cut drove every switch pair from an and2 (pump side) and a nand2 (dump side) on the same
window line. The dump side then let go before the pump side took over, at both edges. During the
gap the tail node drifted and part of each cell's charge went to the dump node afterwards. The
loss differed between the NMOS arrays and the PMOS offset source, so the offset read 124.6 against
an ideal 126.5 and the net charge at q = 0 was -1.6 to -2.5 units (tt). Sharper offset drivers
alone made it worse (120.6), because the gap then grew on the offset side.

The fix opens the pump side on the window OR its delayed copy and closes the dump side on the
window AND that copy, so every switch pair is make-before-break at both edges. The current design
keeps this rule at the array level.

## Subcircuit multiplier ignored

An `m=` on a subcircuit instance is silently ignored by ngspice here, and the kit's `mult=` on a
FET only scales its mismatch. The unit and bit cells therefore take a `mult` parameter and pass it
to every device as both `m` and `mult`, so that current and mismatch both scale.

## Inline comments

The signoff netlister reads a word after `*` on a device line as part of the line (it took
"units" for a subcircuit name). Inline comments use `$`.

## Too many devices for the closed loop

Gating every bit with a kit and2/nand2 pair on the window expanded the block to about 484
devices, which the transistor loop pays for at every time step. The bits follow their static
code only (codes settle at least 2 ns before a window), each steering its current to its array
node or to dump, and one make-before-break pair per array and one for the offset steer the array
node to pump or dump. The window gates are hand-written. With the two-device units the block is
174 transistors and 3 MIM capacitors, each `m=` group counted once and wire estimates not counted.

## Complement switch starved at a low pump voltage

The dump side of a bit is a PMOS driven by the same code line, which saves an inverter per bit.
A regular PMOS with its well at vdd did not conduct with dump at 0.55 V (its tail fell to 5 mV at
tt, so the unit source left saturation and kicked the shared gate line when the bit changed).
A low-Vt PMOS with its well tied to dump keeps the tail within 90 mV of dump at 0.55 V at tt, ss
and ff.

## Unit cells matched at 2.1%

The w = 1, l = 4 unit at 0.78 uA gave 2.1% current sigma over twenty copies. At the 5-period
window a unit carries 0.3125 uA, where the same device is deeper in weak inversion and gave 2.6 to
3.6% over 24 copies at tt (three seeds). In strong inversion the current sigma of a unit at fixed
current falls with its length only, and the model bins stop at l = 20, so the unit is two
w = 1, l = 20 devices in series. It gave 0.26 to 0.45% over 24 copies at tt (four seeds), against
0.55 to 0.77% for one l = 20 device. The stack needs about 0.4 V at its drain at tt and 0.45 V
at ss.

## Gain DAC pass switches starved

The unit stack raised the array gate line nb from about 0.65 V to 0.86 V. The minimum NMOS pass
switches of the gain DAC then had under 1 V of gate drive above a source at nb, and the 16-step
branch passed 2.9 uA of its 5.3 uA (tt, dev run, seed 1). They are now low-Vt and 1 um wide.

## Amplifier tails out of saturation

The two amplifiers first took their tails from the unit stack on nb. With the pump at 0.645 V the
tail node sat at 0.19 V, well below the 0.4 V that the stack needs, and the tail current fell to
1.9 uA. The tails are now w = 2, l = 2 devices mirrored from their own 5 uA branch off iref, which
is independent of the gain code.

## Dump servo offset of 15 to 20 mV

The dump amplifier had w = 1, l = 0.5 low-Vt loads, whose threshold sigma is about 15 mV. In the
seed-1 run at tt its two branches carried 1.17 and 0.78 uA, and dump sat 15 to 20 mV above the
pump. With a w = 16, l = 2 pair and w = 8, l = 4 loads the same seed leaves 5 mV. A dev run with
10 mV added in series with the servo's reference moved the charge at code 0 by 1.31 LSB and the
LSB by 0.4% (tt), so a millivolt of servo offset costs about 0.13 LSB of constant charge at
617.28 MHz.

## Replica loop rang

The offset gate pg rang by 1.5 mV with a period near 0.5 us after each change in the pump's mean,
which is about 2 LSB of offset charge from slot to slot. The 27 pF of offset and replica gates put
a pole near 1.2 MHz, below the loop's 3 MHz unity gain. The replica amplifier now runs on a
0.62 uA tail with a 4 pF Miller capacitor (unity gain near 0.3 MHz), and pg stays within 0.3 mV
in the same run.

## Regular-Vt offset source stopped the replica loop at the top of the window

Regular-Vt PMOS units for the offset and its replica match 1.9 times better than low-Vt ones, but
they put pg at 0.73 V. With the pump at 1.25 V the replica amplifier's pair has its tail near
0.9 V, so its output cannot reach pg, and the static phase error bench read 98 ps there. The
offset and replica are low-Vt again, and pg sits near 1.2 V.

## Shorting through the array pairs during the overlap

The array window switches work in triode, so during the make-before-break overlap each pair joins
pump and dump, and the charge moved depends on the pump-dump difference at the edges. The old
bench showed it as a 3% spread of the LSB between arrays measured in different slots, a 7% lower
LSB at code 42 than at 63, and a q = 0 charge outside 0.5 units. Three changes were made. The
overlap delay device is 0.15 um long instead of 0.25 um. The switches carry the 20 uA full scale
at a lower density than before (see the last note for their size). The dump servo's own offset is
sized down as above. In a dev run at tt (seed 1, before the pump was added to the bench and before
the switch resizing of the last note), every array's charge per code stayed within 0.19 LSB of its
fitted line (0.07 LSB rms) with the pump on the sampling filter, and within 0.09 LSB (0.02 LSB
rms) with the pump held still. A 10 mV pump-dump difference shifts only the constant part of the
charge.

## Bench codes made the servo ring

The bench first stepped codes 0, 63, 1, 62 after a warm-up at code 0. The net charge of a slot
then jumped from +32 units to alternating +32 and -31, the mean pump level moved, and the dump
servo and replica loop took 15 to 20 slots to settle, leaving up to 5 LSB of error on the first
codes. The bench now alternates 31 and 32 through the warm-up and then steps outward to 0 and 63,
so the swing grows smoothly.

## Bench LSB 13% low without the pump

With the DAD alone on the sampling filter, the fitted LSB of every array read about 0.87 of
Icp·T/64, while the same run with the pump held by a 200 pF capacitor read 1.002. A slot's net
charge swung the pump by up to 32 mV within its window, the tails of the units that were on
followed it, and that part of the charge went to dump when the window closed. In lock the
detector cancels the net charge and the pump returns to rest before the window closes. The bench
now has the pump on the filter's side of the ammeter, driven in every slot with up and down
together for 250 ps and one of them longer by the slot's net charge, and the LSB reads 0.999 of
Icp·T/64 (tt, dev run, seed 1). Its residual from the fitted line stays within 0.13 LSB except
for the first three odd slots of the round (up to 1 LSB), where the pump's own up current is
still settling after the extra widths start.

## Pair mismatch from the window switches

The first runs of the bench with mismatch at tt gave a pair mismatch of 0.71 and 1.21% (two
samples), in both cases arrays 2 and 3, against a limit of 0.5%. Every bit of the weaker array
was low by the same fraction, and its current in the middle of the window matched the other
arrays, so the loss sat at the window edges. Rerunning one sample with the mismatch of that
array's window switch pair scaled away (mult = 100, same seed) moved its LSB by 0.8%. The pair
was w = 1, l = 0.15 (threshold sigma near 14 mV). It is now w = 2, l = 0.3 with m = 2 and
mult = 2 (near 5 mV) at the same W/L, with the gate drivers doubled, and the same sample gives
0.34%. A further step to w = 4, l = 0.6 gave 0.48% on that sample and raised the largest
deviation from the fitted line from about 1 to 1.8 LSB, most likely through the larger gate charge
and slower edges, so it was not kept. With the larger pair the charge at the q = 0 codes rose from about 0.5 to 2.5 to 2.9 LSB
(two samples at tt), and this is open. The static phase error bench at nominal tt moved from 98 to
105.5 ps at its worst level (1.25 V), where the pump and detector give most of it.

## Bench took 8.9 minutes a run

The bench counted every array through its 64 codes in four 1364 ns transients, plus four
transients for the q = 0 codes. It now takes the bit currents from 25 operating points and the
switching charge from one transient of 14 windows (274 ns), and computes each array's charge per
code from the two. At tt, seed 2, the old bench gave a pair mismatch of 0.194% and the new one
0.197% (arrays 2 and 3 in both).

## Operating points in the whole bench

With the pump, the filter and the 24 unit copies in the deck, every point of a DC sweep fell back
to a gmin search and took 1 to 2 s, even for 1 mV steps of the pump level. KLU named internal
body nodes of the kit FETs in the pump and in the unit copies as singular rows. Code bits made by
B-sources did the same in a deck with the DAD alone. The bit currents therefore come from a
second deck with the bias block, the window buffer, the tie cell and the DAD only, with plain
sources for the bits and a 1 TOhm shunt on every node. Both decks place those four first and in
the same order, so the DAD draws the same mismatch in both (bit currents within 0.33 nA of the
whole bench's at seed 2).

## Bits stepped in a transient read low

A transient with the window held open and one bit added every 1 to 3 ns read every bit 0.4 to
0.6% below its operating point, and each step left a tail longer than the step. With the pump held
through 1 Ohm, trapezoidal integration also rang in the ammeter current. This was not kept.

## Ladder with every array at 63

The first ladder left each array at 63 once it had counted, so at the last steps nearly every
unit was on the pump side and the dump servo had almost no load. At ss array 4's top bit then
read 0.6% low in two seeds, and the bit currents alone gave a pair mismatch of 0.45% (sample 1).
Each array is now turned off before the next one counts, and the same sample gives 0.07%.

## Window charge depends on the window before

At ss two windows with the same codes, one right after the other, differed by up to 0.6 LSB when
the window before the first had other codes. With four arrays exchanging codes in a plain
sequence, the fitted switching charge favoured the arrays measured first and gave 0.7 to 1.4% in
two samples. Each window that sets a pair difference now follows the same middle set
(32, 31, 31, 32). The fit has a constant and a linear drift, and it leaves 0.01 to 0.08 LSB rms at
tt and 0.13 to 0.21 LSB at ss.

This is not enough at ss. With the pair windows in the other order (array 4 before array 1, array
3 before array 2) ss sample 1 moved from 0.59% to 1.96%, and the difference between arrays 2 and 3
changed sign, while the bit currents alone give 0.07% there. In the ten-seed run of the bench at
every corner the bit currents alone give at most 0.16% (tt), 0.13% (ss) and 0.20% (ff), so the
units and the arrays match. What is left is the window charge's memory of the previous window,
about 0.2 LSB rms at ss, which this bench cannot yet separate from a gain difference. It is open.

## Code steps inside the window's close, and charge left on dump

Small transient decks of the DAD alone were run at tt and at ss sample 1: the bias block, the kit
window buffer and tie cell as in the testbench, every code bit through 1 kOhm, and the pump held
by a source through an ammeter. They use Gear integration because the held pump rang with
trapezoidal steps. Three paths make a window's charge depend on what came before it.

The largest at ss is timing. The pump switches open about 0.8 ns after `win` falls at the
buffer's input (wd rises 0.05 ns before the slot boundary and wp falls 0.23 ns after it), and the
testbench steps the codes 0.1 ns into the slot, so the bits change while the pairs still conduct.
A window followed by the same codes gave the pump 1.3 to 1.6 fC, but a step from the middle set to
(63, 0, 0, 63) or (0, 63, 63, 0) took 1.9 fC more from the pump and the step back 1.3 to 1.4 fC more
(0.5 to 0.75 LSB). With the codes stepped 3 ns into the slot these charges were gone and every
window gave the pump 1.3 to 1.6 fC.
The testbench takes a window's charge up to 2 ns after it closes, so each window also carried the
step to the next set. Note that the div-domain logic updates the codes on the falling edge of div,
which falls with `win`, so the codes of the IP also arrive within those 0.8 ns.

The second is the capacitance behind the pump switches. With the pump stepped down 100 mV over
2 ns in the middle of a q = 0 window and returned after the window closed, the DAD gave the pump
56 fC more than with a flat pump (58.1 against 2.0 fC at tt, 57.8 against 1.5 fC at ss). The
charge flows during the step (29 µA at 50 mV/ns) and not at the window edges, so the pairs'
overlap is not the path. In the window the pump sees 0.36 pF with every code at 0 and 0.76 pF with
every code at 63, that is the array nodes, the pair switches and the offset node plus 1.6 fF for
each unit tail switched in. With the q = 0 set it sees 0.56 pF at tt and 0.53 pF at ss. This charge
is restored from dump after the window and never from the pump, which matches the 55 fC a cycle
that the loop's ten-cycle transistor run lacks.

The third is the memory itself. The 56 fC returned at the close pulls dump 2.4 mV (tt) or 3.2 mV
(ss) below the pump, and the dump servo brings it back slowly. At tt the offset peaks at −4.1 mV
60 ns later and rings through zero to +2.9 mV at 210 ns. At ss it peaks at −4.6 mV near 100 ns and
is still −1.3 mV at 210 ns. Every later window opens with its tails at the dump level and takes
2.2 to 2.7 fC (tt) or 1.6 to 2.2 fC (ss) more from the pump for four or five windows, fading over
about ten.
About 0.35 fC of that comes with each mV of dump offset. The rest is consistent with the offset
gate pg, which the replica amplifier moves by 0.12 mV during the swing and which recovers with the
replica loop (about 0.5 µs).

These changes were tried on copies. The testbench runs used the header and cells of sample 1.

| Copy and corner | Change | Figure | Before | After |
|---|---|---|---|---|
| testbench, ss | codes step 3 ns into the slot | `pair_mismatch_pct`, both window orders | 0.59, 1.96% | 0.45, 0.55% |
| testbench, ss | same | `switching_fit_lsb`, both orders | 0.21, 0.21 | 0.021, 0.023 |
| testbench, tt | same | `pair_mismatch_pct` | 0.29% | 0.26% |
| DAD, tt | XMsv m = 16, XCcd w = l = 31 (2 pF) | dump offset after one 100 mV swing | 4.1 mV | 1.2 mV |
| DAD, tt | same | largest shift of a later window | 2.7 fC | 1.8 fC |
| DAD, ss | same | dump offset, largest shift | 4.6 mV, 2.2 fC | 2.4 mV, 1.65 fC |

With the late codes each array's LSB also reads lower (`a1_lsb_rel` 1.020 to 0.993 at ss, 0.988 to
0.982 at tt), because the step charge had been fitted as part of every slope. A quarter of the
Miller capacitor (w = l = 11) made the servo ring to +10.9 mV, and a quarter of the dump capacitor
(w = l = 50) left −5.9 to +2.4 mV.

The code timing accounts for the order dependence at ss, but 0.45 to 0.55% is left where the bit
currents alone give 0.07%, and this is open. The faster servo removes only part of the memory,
and it leaves the 56 fC for each 100 mV of swing untouched. That charge needs a term in the model
or switches whose sources do not follow the pump. None of these changes is in the circuit or the
testbench yet. The scratch decks were written by `python3 gen.py ss1 dad.spice mem mem_ss1g 0 0.1e-9`
(and `... 3e-9` for the late codes) and `python3 gen.py tt dad.spice swing rec_tt 0.1 3e-9 1 12`,
each run by `ngspice -b`, and the testbench copies by `python3 dad.py` with the sign-off variables
set by hand.

## Static codes without a driver

The bit ladder set its codes with DC sources through 1 kOhm, with no kit cell between source and
DAD. Each code bit now comes through a kit buffer (sky130_fd_sc_hd__buf_1), placed after the DAD
in the deck so that the DAD draws the same mismatch as in the window deck. At ff sample 1 the 25
ladder currents agreed with the old deck's within one part in 1e9.

## Two operating points in the window deck

The window deck solved one operating point for the unit copies and another at the start of the
transient, each through true gmin stepping (about 5 s each at ff). The unit figures are now read
from the first point of the transient, which gave the same unit_sigma_pct and unit_current_na at
ff sample 1. Both decks also skip the plain Newton start, which never converged here, and the
ladder then took 23% fewer iterations for the same currents. Over ten seeds at tt, ss and ff the
pair figures matched the CI run of d78b753 within 1e-6 %, and the bench took 17.5 minutes of CPU
(`signoff sim signoff/pll.toml dad --corner tt,ss,ff -j 1`), against 19.3 minutes from the run
folders of that CI run. The window deck's transient is most of it, and a 1 ns maximum step there
moved the pair figure of ff sample 1 from 0.505% to 0.669%, so it keeps 400 ps.
