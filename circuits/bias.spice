* bias: beta multiplier, unit sinks and vmid follower
.subckt bias iref_cp iref_dad iref_vco vmid vdd vss
* pins: iref_cp iref_dad iref_vco out (10 uA sinks), vmid out (half supply for the filter's hold), vdd vss

* beta multiplier
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 uA, long for the sinks' output resistance
XMN2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ K = 8
XR1 nr vss vss sky130_fd_pr__res_high_po_0p35 l=16 $ ~17 kOhm sets 10 uA at typical
XMP1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt: headroom at 1.71 V and -40 C
XMP2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with XMP1

* start-up
* A weak pull-up holds XMS2 on, pulling n2 low, until XMS1 sees current in XMN1.
XMS0 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMS1 st n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XMS0 once the core runs
XMS2 n2 st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick into the PMOS mirror

* unit sinks
XMO1 iref_cp n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMN1
XMO2 iref_dad n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMN1
XMO3 iref_vco n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XMN1

* vmid reference
XRT vdd rmid vss sky130_fd_pr__res_high_po_0p35 l=41 $ 45 kOhm: 20 uA divider
XRB rmid vss vss sky130_fd_pr__res_high_po_0p35 l=41 $ matches XRT, vmid = vdd/2
XCR rmid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF filter

* vmid follower
* The level shifts XMA and XMB carry the same current and sit at the same source voltage as the
* output pair, so vmid equals rmid without a loop and the output runs class AB into the hold load.
XMS3 sa n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into the shift
XMA sa sa rmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt: sa stays below vdd at 1.71 V
XMB rmid sb sb rmid sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own well at its source
XMS4 sb n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA out of the shift
XMNO vdd sa vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ 6x XMA: 60 uA quiescent, about 0.8 kOhm out at ss for the held filter
XMPO vss sb vmid vmid sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ 6x XMB
XCA sa vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: holds the gate while vmid slews
XCB sb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: as XCA

* wiring to the consumers
Cwcp iref_cp vss 50f $ line to the pump
Cwdad iref_dad vss 50f $ line to the DAD
Cwvco iref_vco vss 50f $ line to the oscillator
Cwvmid vmid vss 50f $ line to the filter
.ends bias
