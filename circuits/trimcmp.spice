* clocked comparator for the gain trim, StrongARM and NAND latch

.subckt trimcmp inp inn clk q vdd vss

* evaluation
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, as wide as the pair
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for 0.55 V common mode, small for kickback below 1 fC
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched pair

* regeneration
XM3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, speed is not needed
XM4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM3
XM5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same strength as XM3 for symmetric regeneration
XM6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM5

* precharge while clk is low
XMr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 10 ns to reset
XMr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no memory on x1
XMr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no memory on x2

* hold the decision while the stage precharges
* Inverters isolate o1 and o2 from the latch. A NAND input loads its node differently in
* each state, which showed up as 6.6 mV of hysteresis.
XIs o1 vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1 $ x1: isolates the latch node
XIr o2 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1 $ as XIs
XLs s2 qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1 $ x1: q drives one logic input
XLr s1 q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1 $ as XLs

Cwinp inp vss 5f $ input line from the pump
Cwinn inn vss 5f $ input line from vctrl
.ends trimcmp
