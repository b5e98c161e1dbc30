* charge pump: current steering, replica-biased sink, dump follower, up/down trim
.subckt cp up upb dn dnb updn4 updn3 updn2 updn1 updn0 pump iref vdd vss
* pins: up upb dn dnb in (switches), updn4..0 in (static trim code, 16 nominal), pump out, iref in (10 uA sink)

* reference mirror
XMPR iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.6 l=2 ad=4.814 as=4.814 pd=33.78 ps=33.78 $ 10 uA; 4% wider than a unit trims Icp to 100 uA
XMPT ntail iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit: tail bias branch
XMPN vcn iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit: sink cascode bias branch

* cascode and tail biases
XMNT ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide: tails stay saturated at 0.1 V
XRN vcn ncd vss sky130_fd_pr__res_high_po_0p35 l=18 $ 10 uA x 20 kOhm: 0.2 V on the sink devices
XMNCD ncd ncd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the sink cascodes
XMTP vcp ntail vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit 10 uA for the source cascode bias
XRP pcd vcp vss sky130_fd_pr__res_high_po_0p35 l=18 $ 0.2 V on the source devices
XMPCD pcd pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ density of the source cascodes

* source, 11 units plus the trim
XMPS ps1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=11 mult=11 $ 11 units; the diode at iref sits at a higher Vsd
XMPC sp vcp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12 $ cascode, output resistance over the window
XMPU pump upb sp vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=12 mult=12 $ switch to pump, triode at 1.25 V; 2.3 um loads upb as the larger sink switches load dn
XMPD dump up sp vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=12 mult=12 $ switch to dump, as XMPU

* up/down trim, 0.25% of Icp a step
* The trim currents join the source at the cascode's source, so they are switched with it and add
* nothing to sp. The always-on group makes the source 4% short of the sink at code 0.
XMTB ps1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ 14 step devices balance the sink at code 16 with the 11 units
XMT4 pt4 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 steps of 0.25 uA
XMT3 pt3 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 steps
XMT2 pt2 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 steps
XMT1 pt1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 steps
XMT0 pt0 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ 1 step, 4.5 um2 for matching
XST4 ps1 tb4 pt4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ one switch a step on the drain side: every step sees the same 1 mV drop
XST3 ps1 tb3 pt3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ as XST4
XST2 ps1 tb2 pt2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ as XST4
XST1 ps1 tb1 pt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ as XST4
XST0 ps1 tb0 pt0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ as XST4

* trim code inverters
XIN4 tb4 updn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
XIP4 tb4 updn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
XIN3 tb3 updn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIN4
XIP3 tb3 updn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XIP4
XIN2 tb2 updn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIN4
XIP2 tb2 updn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XIP4
XIN1 tb1 updn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIN4
XIP1 tb1 updn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XIP4
XIN0 tb0 updn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIN4
XIP0 tb0 updn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XIP4

* sink, 100 uA
* The sink switches turn on near the top of the dn swing, so their threshold sets when a forced
* pulse starts and ends. At 0.5/0.15 um their mismatch moved the forced pulse's charge by about a
* third of a trim step (one sigma) and the search settled a code off.
XMNU pump dn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ switch to pump; four times the minimum area at the same W/L for threshold matching
XMND dump dnb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ switch to dump, as XMNU
XMNC sn vcn ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 $ cascode
XMNS ns1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 $ 12 units, set by the replica loop

* replica branch, four units of each device, switches on
* The replica amplifier moves the sink gate until the replica's middle node nr sits at pump, so
* the source and sink units carry equal currents at the pump voltage. Main devices are copies of
* these units (m), never wider single devices, because the models' width dependence would break
* the ratio. The replica's own mismatch tilts the trimmed mismatch across the window (1 mV on
* the threshold of a single replica sink unit moved it by 0.08% from 0.55 to 1.25 V), so the
* replica takes four units of each device to halve that spread.
XMRPS rp1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ four units of source
XMRPC rp2 vcp rp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ four units of cascode
XMRPW nr vss rp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=4 mult=4 $ four units of switch
XMRNW nr vdd rn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ four units of switch
XMRNC rn2 vcn rn1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units of cascode
XMRNS rn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units of sink
XCNR nr vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF: dominant pole of the replica loop, scaled with the replica's four units

* replica amplifier, folded into the sink gate
XMAB fold iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 units: fold current
XMAF vbn vcp fold vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ folding cascode
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit: sink gate diode
XMA1 fold pumpf atail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, weak inversion: works down to 0.55 V
XMA2 vdd nr atail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMA1
XMAT atail ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA tail

* pump sense filter
* The amplifier sees pump through a 0.2 us low-pass. Its input would otherwise steer the sink
* gate within a pulse, so the pump's output conductance during a pulse was about 170 uS and the
* net charge depended on how far the pump node moved.
XRF pump pumpf vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm
XCF pumpf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* dump follower
XMB1 bd pump btail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt pair, as the replica amplifier
XMB2 dump dump btail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unity-gain side
XMB3 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load
XMB4 dump bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load
XMBT btail ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA tail
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: holds dump through one-sided pulses

* wiring
Cwdump dump vss 10f $ dump line between the two sides
Cwvbn vbn vss 20f $ sink gate line
Cwiref iref vss 20f $ source gate line
.ends cp
