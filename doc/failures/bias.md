# Bias: failures met during design

## 50 uA instead of 10 uA
The beta multiplier was first given 7 kOhm, from the weak-inversion formula. Its devices run in
moderate to strong inversion, where the current goes as 1/R^2, so it settled at 50 uA. The
resistor is 17 kOhm (16 um of res_high_po_0p35).

## Unit current at the crossings
The unit current rises with temperature. It stays within 9.3 to 10.1 uA at the three CI corners,
but reads 6.2 uA at ss, 1.71 V, -40 C and 15.4 uA at ff, 1.71 V, 125 C, outside the 8 to 12 uA that
the consumers are checked at. This is still open.

## vmid too soft for the held filter
Every hold switch of the filter returns its node to vmid through the follower, whose output
resistance was about 2 kOhm (2.4 kOhm at ss). With 260 pF on C1 the filter was still moving when
the comparator offset search decided, and the model's cold start at ss ended at ofs 7 and updn 26
in every seed (model bench at ss on the refitted filter, the search ends near ofs 15 with a stiff
hold). The output pair is now six times the level shifts instead of two, 60 uA quiescent. The
characterization at ss then reads 0.86 kOhm on C1 (was 2.4 kOhm), 8.9 kOhm at filt and 44 kOhm at
vctrl, and the model's cold start ends at ofs 15 and updn 20 in every seed (`signoff sim
signoff/pll.toml model --corner ss` on a copy of the tree with this change). Cancellation at ss
did not move with it (2.0 and 0.0 dB at 617.28 and 500.1 MHz), because the pump's sign(q) step
dominates there.
