* charge pump: current steering, replica-biased sink, dump follower
.subckt cp up upb dn dnb pump iref vdd vss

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

* source, 100 uA
XMPS ps1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 $ 12 units: Icp = 100 uA, the diode at iref sits at a higher Vsd
XMPC sp vcp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 $ cascode, output resistance over the window
XMPU pump upb sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ switch to pump, triode at 1.25 V
XMPD dump up sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ switch to dump

* sink, 100 uA
XMNU pump dn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 $ switch to pump
XMND dump dnb sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 $ switch to dump
XMNC sn vcn ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 $ cascode
XMNS ns1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 $ 12 units, set by the replica loop

* replica branch, one unit of each device, switches on
* The replica amplifier moves the sink gate until the replica's middle node nr sits at pump, so
* the source and sink units carry equal currents at the pump voltage. Main devices are copies of
* these units (m), never wider single devices, because the models' width dependence would break
* the ratio.
XMRPS rp1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit of source
XMRPC rp2 vcp rp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit of cascode
XMRPW nr vss rp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of switch
XMRNW nr vdd rn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of switch
XMRNC rn2 vcn rn1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of cascode
XMRNS rn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of sink
XCNR nr vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: dominant pole of the replica loop

* replica amplifier, folded into the sink gate
XMAB fold iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 units: fold current
XMAF vbn vcp fold vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ folding cascode
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit: sink gate diode
XMA1 fold pump atail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, weak inversion: works down to 0.55 V
XMA2 vdd nr atail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMA1
XMAT atail ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA tail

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
