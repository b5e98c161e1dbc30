# Trim comparator design failures

## Hysteresis from the NAND latch

The first cut fed the StrongARM outputs straight into a NAND SR latch. A NAND input loads its node
differently in each latch state, so the comparator remembered its last decision: at 0.55 V common
mode it flipped at +3.3 mV going up and -3.3 mV going down. Inverters now isolate both outputs,
and the latch is made of NOR gates.

## Kickback

With a 2/0.5 um input pair the charge drawn from each input was about 2 fC in the evaluation half
and -1.7 fC in the reset half. The pair was cut to 1/0.3 um.
This brought it to 0.6 to 0.8 fC at 0.55 V common mode, but it is still 1.3 to 1.4 fC at 0.9 V and
about 2 fC at 1.25 V at every corner, so the 1 fC target is not met above mid window (open).

## No decision at 0.55 V and -40 C (open)

At ff, -40 C and 0.55 V common mode the low-Vt pair is barely on during evaluation. The
comparator then gives 0 at +5 mV and flips only at about +9.6 mV going up, 19 mV of hysteresis.
It resolves 5 mV at 0.9 and 1.25 V at every corner and at 0.55 V at tt and ss.

## Offset trim legs loaded the latch node

The first offset trim put weak copies of the input devices (0.42 µm wide, 1.2 to 19.2 µm long)
beside the pair, each switched onto the tail by a code bit. The long legs brought their channel
capacitance onto x2 even while switched off, and the latch node is so small that this alone moved
the threshold: at code 16, where every leg should be off, the `trimcmp` bench at tt gave an offset
of −8.1 mV at 0.55 V and 4.0 fC of kickback into inn. A run with an ideal capacitor on x1 showed
why: 0.5 fF moved the threshold by 6 mV at 0.55 V and by more than 10 mV at 0.9 V, so neither
switched legs nor switched capacitors on the latch nodes can give 0.5 mV steps. The trim is now a
weak second pair that stays connected on both sides, with its gates at vref and at the output of
an R-2R ladder attenuated to a tenth, so the latch nodes see the same load at every code.
