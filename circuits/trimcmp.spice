* clocked comparator for the trims, StrongARM with an offset trim and a NOR latch

.subckt trimcmp inp inn clk ofs4 ofs3 ofs2 ofs1 ofs0 q vdd vss
* pins: inp inn in (pump and filt), clk in (share), ofs4..0 in (offset code, 16 adds nothing), q out (high when inp > inn), vdd vss

* evaluation
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, as wide as the pair
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for 0.55 V common mode, small for kickback below 1 fC
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched pair

* offset trim: a weak second pair on x1 and x2 with its gates near vdd/2
XT1 x1 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a sixth of the pair's gain at 0.9 V common mode
XT2 x2 vtrim tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XT1

* trim DAC: R-2R ladder from the code, attenuated to 1/18 around vdd/2
* vref comes from a replica of the ladder at code 16 through the same kind of buffers and
* attenuator, so code 16 adds nothing. R(l) = 0.96 k + 0.995 k/um x l.
XB4 ofs4 vss vss vdd vdd l4 sky130_fd_sc_hd__buf_1 $ x1: drives 60 kOhm
XB3 ofs3 vss vss vdd vdd l3 sky130_fd_sc_hd__buf_1 $ x1
XB2 ofs2 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_1 $ x1
XB1 ofs1 vss vss vdd vdd l1 sky130_fd_sc_hd__buf_1 $ x1
XB0 ofs0 vss vss vdd vdd l0 sky130_fd_sc_hd__buf_1 $ x1
XRT n0 vss vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R = 60 kOhm: 30 uA at most from the ladder
XR0 l0 n0 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XS0 n0 n1 vss sky130_fd_pr__res_high_po_0p35 l=29.19 $ R
XR1 l1 n1 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XS1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=29.19 $ R
XR2 l2 n2 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XS2 n2 n3 vss sky130_fd_pr__res_high_po_0p35 l=29.19 $ R
XR3 l3 n3 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XS3 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=29.19 $ R
XR4 l4 n4 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XRA n4 vtrim vss sky130_fd_pr__res_high_po_0p35 l=477.4 $ 476 kOhm: with the ladder and the divider (30 kOhm each), 3.1 mV a step reaches vtrim

* replica at code 16: 2R to a high buffer and 2R to a low one, as the ladder's output sees it
XBH vdd vss vss vdd vdd lh sky130_fd_sc_hd__buf_1 $ as XB4
XBL vss vss vss vdd vdd ll sky130_fd_sc_hd__buf_1 $ as XB0
XRH lh m4 vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XRL m4 ll vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 2R
XRAR m4 vref vss sky130_fd_pr__res_high_po_0p35 l=477.4 $ as XRA

* dividers at vdd/2, one each, so the code does not move vref
XRU vdd vtrim vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 60 kOhm: 15 uA
XRD vtrim vss vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ matches XRU
XRUR vdd vref vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ as XRU
XRDR vref vss vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ as XRD
XCT vtrim vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: the pair's gate kick stays off the trim
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XCT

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
Cwinn inn vss 5f $ input line from filt
.ends trimcmp
