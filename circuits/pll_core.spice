* Synthesizer core: analog blocks as placed around the pump node
* pump, filt, vctrl, outp and outn are brought out for observation only

* detector, pump, cancellation, sampled filter, comparator and bias
.subckt pll_front ref div win share
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 pfd_en force updn4 updn3 updn2 updn1 updn0 ofs4 ofs3 ofs2 ofs1 ofs0
+ share_en hold holdb cmpq pump filt vctrl iref_vco vdd vss
* pins: ref div win share in (reference and divider timing), d*_*, g4..0, updn4..0, ofs4..0 in (codes), pfd_en force share_en hold holdb in (sequencer), cmpq out (comparator decision), pump filt vctrl out, iref_vco out (10 uA sink), vdd vss

xbias iref_cp iref_dad iref_vco vmid vdd vss bias
xpfd ref div pfd_en force up upb dn dnb vdd vss pfd
xcp up upb dn dnb updn4 updn3 updn2 updn1 updn0 pump iref_cp vdd vss cp
xdad d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ wing g4 g3 g2 g1 g0 pump iref_dad vdd vss dad

* The DAD window is gated by the detector enable, so that nothing fires into the held pump node.
xwingate win pfd_en vss vss vdd vdd wing sky130_fd_sc_hd__and2_2

* comparator decides as share rises, before the delayed share switch closes
xcmp pump filt share ofs4 ofs3 ofs2 ofs1 ofs0 cmpq vdd vss trimcmp

xlpf pump filt vctrl vmid share share_en hold holdb vdd vss lpf

* wire estimates between blocks; pump, filt, vctrl, up and dn carry theirs inside the blocks
cw_win win vss 5f
cw_wing wing vss 10f
cw_div div vss 10f
cw_share share vss 10f
cw_ref ref vss 5f
.ends

.subckt pll_core ref p4 p3 p2 p1 p0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 b2 b1 b0 pfd_en force updn4 updn3 updn2 updn1 updn0 ofs4 ofs3 ofs2 ofs1 ofs0
+ share_en hold holdb div win share clk_out cmpq pump filt vctrl outp outn vdd vss
* pins: ref in, p4..0 d*_* g4..0 b2..0 updn4..0 ofs4..0 in (codes), pfd_en force share_en hold holdb in (sequencer), div win share out (divider timing), clk_out out (50 fF sampler), cmpq out, pump filt vctrl outp outn out (observation), vdd vss

xfront ref div win share
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ g4 g3 g2 g1 g0 pfd_en force updn4 updn3 updn2 updn1 updn0 ofs4 ofs3 ofs2 ofs1 ofs0
+ share_en hold holdb cmpq pump filt vctrl iref_vco vdd vss pll_front

* oscillator, divider and output buffer
xvco vctrl b2 b1 b0 outp outn iref_vco vdd vss vco
xmmd outp outn p4 p3 p2 p1 p0 div win share vdd vss mmd
xbuf outp outn clk_out vdd vss outbuf

* wire estimates
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends
