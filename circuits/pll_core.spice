* Synthesizer core: analog blocks as placed around the pump node
* pump, vctrl, outp and outn are brought out for observation only

* detector, pump, cancellation, filter and bias
.subckt pll_front ref div win
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 hold holdb cmpq pump vctrl iref_vco vdd vss

xbias iref_cp iref_dad iref_vco vmid vdd vss bias
xpfd ref div up upb dn dnb vdd vss pfd
xcp up upb dn dnb pump iref_cp vdd vss cp
xdad d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win g4 g3 g2 g1 g0 pump iref_dad vdd vss dad

* trim comparator samples as div falls
xdivinv div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1
xcmp pump vctrl divb cmpq vdd vss trimcmp

xlpf pump vctrl vmid hold holdb vss lpf

* wire estimates between blocks; pump, vctrl, up and dn carry theirs inside the blocks
cw_win win vss 10f
cw_div div vss 10f
cw_ref ref vss 5f
.ends

.subckt pll_core ref p4 p3 p2 p1 p0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 b2 b1 b0 hold holdb div win clk_out cmpq pump vctrl outp outn vdd vss

xfront ref div win
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 hold holdb cmpq pump vctrl iref_vco vdd vss pll_front

* oscillator, divider and output buffer
xvco vctrl b2 b1 b0 outp outn iref_vco vdd vss vco
xmmd outp outn p4 p3 p2 p1 p0 div win vdd vss mmd
xbuf outp outn clk_out vdd vss outbuf

* wire estimates
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends
