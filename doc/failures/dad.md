# DAD design failures

## Offset source short against the arrays

The first cut drove every switch pair from an and2 (pump side) and a nand2 (dump side) on the same
window line. The dump side then let go before the pump side took over, at both edges. During the
gap the tail node drifted and part of each cell's charge went to the dump node afterwards. The
loss differed between the NMOS arrays and the PMOS offset source, so the offset read 124.6 against
an ideal 126.5 and the net charge at q = 0 was -1.6 to -2.5 units (tt). Sharper offset drivers
alone made it worse (120.6), because the gap then grew on the offset side.

The fix opens the pump side on the window OR its delayed copy and closes the dump side on the
window AND that copy, so every cell is make-before-break at both edges. Three buf_1 stages (about
150 ps) of overlap brought the offset-to-LSB ratio from 129.3 (one stage) to 126.8 at tt.

## Subcircuit multiplier ignored

An `m=` on a subcircuit instance is silently ignored by ngspice here, and the kit's `mult=` on a
FET only scales its mismatch. The unit cells therefore take a `mult` parameter and pass it to
every device as both `m` and `mult`, so that current and mismatch both scale.

## Inline comments

The signoff netlister reads a word after `*` on a device line as part of the line (it took
"units" for a subcircuit name). Inline comments use `$`.
