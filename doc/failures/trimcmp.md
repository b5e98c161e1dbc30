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
