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
FET only scales its mismatch. The bit cell therefore takes a `mult` parameter and passes it to
every device as both `m` and `mult`, so that current and mismatch both scale.

## Inline comments

The signoff netlister reads a word after `*` on a device line as part of the line (it took
"units" for a subcircuit name). Inline comments use `$`.

## Too many devices for the closed loop

Gating every bit with a kit and2/nand2 pair on the window expanded the block to about 484
devices, which the transistor loop pays for at every time step. The bits now follow their static
code only (codes settle at least 2 ns before a window), each steering its current to its array
node or to dump, and one make-before-break pair per array and one for the offset steer the array
node to pump or dump. The window gates are hand-written. The block is now 149 devices
(146 transistors and 3 MIM capacitors, each `m=` group counted once, wire estimates not counted).

## Complement switch starved at a low pump voltage

The dump side of a bit is a PMOS driven by the same code line, which saves an inverter per bit.
A regular PMOS with its well at vdd did not conduct with dump at 0.55 V (its tail fell to 5 mV at
tt, so the unit source left saturation and kicked the shared gate line when the bit changed).
A low-Vt PMOS with its well tied to dump keeps the tail within 90 mV of dump at 0.55 V at tt, ss
and ff.

## Servo and replica amplifiers out of their range

With the servo device a regular PMOS, its gate had to sit at 0.55 V to pass 99 uA, which pushed
the amplifier's output transistor into triode. Dump then sat 10 to 25 mV from pump and the replica
node 11 mV below it, and the offset read 4% low against the arrays. The servo device and the
offset and replica sources are now low-Vt, and each amplifier's load copies the device it drives
at the same current density, so the output rests near the load's own gate voltage.

## Offset window shorter than the array windows

The window gates first came from one NOR and one NAND, with one extra inverter for the other
polarity of each pair. That inverter drove a different load for the NMOS and the PMOS pairs, so
its delays differed by up to 90 ps and the offset's effective window came out about 48 ps
shorter than the arrays' (net charge at q = 0 of -1.6 to -2.8 units at tt). Now every gate line
has its own NOR or NAND and one inverter, and each pair takes one line from the window and its
delayed copy and the other from their complements, so the overlap midpoints of both kinds of pair
coincide. A shorter overlap and a 20 pF dump capacitor then brought the q = 0 charge to
-1.1 to +0.7 units at tt.

## Shorting through the array pairs during the overlap (open)

The array window switches work in triode, so during an overlap each pair connects pump to dump
through about 2 kOhm. Dump sits a few mV off pump by an amount that depends on the codes of the
last few reference cycles (the servo settles in tens of ns), and the overlap charge then differs
from cycle to cycle. In the bench this shows as a 3% spread of the LSB between arrays measured in
different slots, a 7% lower LSB at code 42 than at 63 for array 1, and a q = 0 charge outside
0.5 units. Two remedies are open: a faster, stiffer dump servo, or a gate high level for the
array switches one Vgs above dump so that they stay saturated. A first try of the second (gates
from a 2.5 uA rail) made the errors larger and was not kept; its cause was not found.
