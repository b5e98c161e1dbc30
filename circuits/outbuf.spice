* Output buffer: ring nodes to a CMOS clock into the 50 fF sampler
.subckt outbuf inp inn out vdd vss
* pins: inp inn in (ring nodes), out out (clock into the 50 fF sampler), vdd, vss

* converter a, oa follows inp
XA0 taila vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail with gate at vss (no bias port), about 0.3 mA
XA1 mira inp taila vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair: the ring crossing sits near 0.6 V
XA2 oa inn taila vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XA1
XA3 mira mira vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror: at l=0.15 its mismatch moved the duty by 3%
XA4 oa mira vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XA3

* converter b, ob follows inn
XB0 tailb vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA0
XB1 mirb inn tailb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA1
XB2 ob inp tailb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA2
XB3 mirb mirb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA3
XB4 ob mirb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA4

* restoring inverters
XA5 ca oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: a weak stage here turned converter mismatch into 2% of duty
XA6 ca oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P/N 2, trip near vdd/2
XB5 cb ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA5
XB6 cb ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA6

* first cross-coupled pair
XC1 cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XA5: averages the two converters without latching
XC2 cb ca vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XA6
XC3 ca cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XC1
XC4 ca cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XC2

* second stage, both sides
XD1 da ca vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout ~2.5 from ca
XD2 da ca vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P/N 2.5
XE1 db cb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XD1, keeps ca and cb equally loaded
XE2 db cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XD2

* second cross-coupled pair
XF1 db da vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XD1: holds the da/db crossing near vdd/2 at every corner
XF2 db da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XD2
XF3 da db vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XF1
XF4 da db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XF2

* output driver and its replica
XD3 out da vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 50 fF at fanout ~3
XD4 out da vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ P/N 2 centres the duty over tt, ss and ff
XE3 spare db vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as XD3, gate load for db only
XE4 spare db vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ same as XD4

* wire estimates
Cwoa oa vss 1f $ converter to inverter
Cwob ob vss 1f $ converter to inverter
Cwca ca vss 2f $ first pair
Cwcb cb vss 2f $ first pair
Cwda da vss 3f $ second pair and driver gate
Cwdb db vss 3f $ second pair and replica gate
Cwout out vss 3f $ driver to the pin
.ends outbuf
