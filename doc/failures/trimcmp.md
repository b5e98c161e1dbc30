# Trim comparator design failures

## Hysteresis from the NAND latch

The first cut fed the StrongARM outputs straight into a NAND SR latch. A NAND input loads its node
differently in each latch state, so the comparator remembered its last decision: at 0.55 V common
mode it flipped at +3.3 mV going up and -3.3 mV going down. Inverters now isolate both outputs,
and the latch is made of NOR gates.

## Kickback

With a 2/0.5 um input pair the charge drawn from each input was about 2 fC in the evaluation half
and -1.7 fC in the reset half. The pair was cut to 1/0.3 um.
