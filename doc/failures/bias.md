# Bias: failures met during design

## 50 uA instead of 10 uA
The beta multiplier was first given 7 kOhm, from the weak-inversion formula. Its devices run in
moderate to strong inversion, where the current goes as 1/R^2, so it settled at 50 uA. The
resistor is 17 kOhm (16 um of res_high_po_0p35).

## Unit current at the crossings
The unit current rises with temperature. It stays within 9.3 to 10.1 uA at the three CI corners,
but reads 6.2 uA at ss, 1.71 V, -40 C and 15.4 uA at ff, 1.71 V, 125 C, outside the 8 to 12 uA that
the consumers are checked at. This is still open.
