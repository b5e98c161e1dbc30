# Bias: failures met during design

## 50 uA instead of 10 uA
The beta multiplier was first given 7 kOhm, from the weak-inversion formula. Its devices run in
moderate to strong inversion, where the current goes as 1/R^2, so it settled at 50 uA. The
resistor is 17 kOhm (16 um of res_high_po_0p35).
