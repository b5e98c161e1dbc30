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
