* pfd: tri-state phase-frequency detector on kit flip-flops
.subckt pfd ref div up upb dn dnb vdd vss

* edge flip-flops
XFU ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1 $ smallest kit flop: drives only the output inverter
XFD div vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ as XFU, so both paths match

* reset with delay
* The delay lets both outputs reach the rails before the reset, so the pump sees no dead zone.
XRN qu qd vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1 $ x1: two reset pins of load
XRD rst0 vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ x1 buffer sets the reset pulse near 250 ps

* up and upb, aligned
XUA1 una qu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the last stage and pass gate
XUA2 una qu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P/N 2
XUB1 up una vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12 PMOS switch gates, ~75 fF
XUB2 up una vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ P/N 2
XUT1 una vss upb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pass gate, always on: delay of one inverter
XUT2 una vdd upb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate, always on

* dn and dnb, overlapped
* The sink's switches conduct only near the top of the swing, so dnb is slowed until the
* dump switch opens after the pump switch closes; otherwise the sink's cascode node drops
* and takes its charge back from pump.
XDA1 dna qd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XUA1
XDA2 dna qd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XUA2
XDB1 dn dna vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XUB1
XDB2 dn dna vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as XUB2
XDT1 dna vss dnb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: dnb falls after dn rises
XDT2 dna vdd dnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* load balance
* The pump's NMOS switches load dn and dnb far less than its PMOS switches load up and upb.
XCDN dn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF: brings dn near the load of up
XCDNB dnb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF: as XCDN

* wiring to the pump, which sits beside the detector
Cwup up vss 5f $ up line
Cwupb upb vss 5f $ upb line
Cwdn dn vss 5f $ dn line
Cwdnb dnb vss 5f $ dnb line
.ends pfd
