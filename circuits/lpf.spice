* third-order loop filter with hold switches to vmid
* R(l) = 0.96 k + 0.995 k/um x l for res_high_po_0p35, C = 2.0 fF/um2 + 0.15 fF/um of edge (tt)

.subckt lpf pump vctrl vmid hold holdb vss

* zero, rescaled to the oscillator's measured k of 0.56 per volt at typical (0.37 planned):
* R1 down and C1 up by 0.66 keep the zero and the crossover near 1.2 MHz
XR1 pump zero vss sky130_fd_pr__res_high_po_0p35 l=1.73 $ 2.68 kOhm
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=193 l=193 $ 74.6 pF
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=193 l=193 $ 74.6 pF
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=193 l=193 $ 74.6 pF
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=193 l=193 $ 74.6 pF

* C2 pole
XC2 pump vss sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8 $ 5.4 pF

* third pole
* C3 is 1.07 pF. With the oscillator's tuning gate (about 20 fF) and the wire, vctrl holds 1.1 pF.
XR3 pump vctrl vss sky130_fd_pr__res_high_po_0p35 l=9.08 $ 10 kOhm
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF

* hold switches
* The block has no vdd, so the PMOS wells sit at vmid. In lock the nodes stay within 0.35 V of it,
* which keeps the well junctions below conduction.
* C1 is switched directly, because through R1 alone it would take 0.8 us a time constant.
XMzn zero hold vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ C1 within 1 mV of vmid 2 us after 0 V
XMzp zero holdb vmid vmid sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for mobility
XMpn pump hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.4 pF settles in tens of ns
XMpp pump holdb vmid vmid sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMcn vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small injection into 1.1 pF
XMcp vctrl holdb vmid vmid sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ twice the NMOS

Cwpump pump vss 20f $ pump line to the filter
Cwvctrl vctrl vss 10f $ control line to the oscillator
.ends lpf
