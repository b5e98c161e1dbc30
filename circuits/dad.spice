* D/A differentiator: four 6-bit sinking arrays, offset source and gain DAC

* one unit, 0.3125 uA at gain 16
* Two w = 1, l = 20 devices in series measured 0.26 to 0.45% current sigma over 24 copies at tt,
* where a single l = 20 device gave 0.55 to 0.77%. L is capped at 20 um by the model bins.
.subckt dad_unit drain nb vss mult=1
XMa drain nb mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={mult} mult={mult} $ needs 0.45 V at its drain at ss
XMb mid nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={mult} mult={mult} $ lower half of the stack
.ends dad_unit

* one bit, mult units
* The bit follows its static code. d high steers the unit to the array node com, d low to dump
* through a low-Vt PMOS whose well sits at dump, so no inverter is needed for the complement.
.subckt dad_bit d com dump nb vss mult=1
XU tail nb vss dad_unit mult={mult}
XMc com d tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ one minimum switch a unit keeps every tail at the same voltage
XMd tail d dump dump sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ low Vt and well at dump: conducts with dump at 0.45 V
.ends dad_bit

* amplifiers for the two replica loops, out rises with inp - inn
* The dump servo's offset appears as a pump-dump difference at every window edge, so its devices
* are sized for about 2 mV of input offset sigma. The long loads also give it a gain near 300.
.subckt dad_ota_dump inp inn out nt vdd vss
XMt tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA tail, low saturation voltage for inputs down to 0.55 V
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion keeps the tail above 0.1 V at 0.55 V in
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched pair
XM3 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt keeps out high enough for the pair at pump 1.25 V
XM4 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror
.ends dad_ota_dump

* The replica amplifier's load copies the offset device at the same current density, so its
* output rests at the offset's own gate voltage. Its small tail keeps the loop's unity gain near
* 0.3 MHz, below the pole of the 27 pF of offset gates, so the offset does not ring.
.subckt dad_ota_rep inp inn out nt vdd vss
XMt tail nt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.62 uA tail, a quarter of the servo's
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the tail above 0.1 V at 0.55 V in
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched pair
XM3 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one offset unit at 0.31 uA
XM4 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
.ends dad_ota_rep

.subckt dad d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win g4 g3 g2 g1 g0 pump iref vdd vss
* pins: d1_5..d4_0 in (array codes, static across a window), win in (window), g4..g0 in (gain code, 16 nominal), pump out, iref in (10 uA sink), vdd vss

* gain DAC, (48 + g) x 0.39 uA into the array diode
XMPd iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ 10 uA over 128 units
XMPf nb iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=240 mult=240 $ 48 steps of 5 units, gain 0.75
XMP4 pg4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 mult=80 $ 16 steps
XMP3 pg3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40 $ 8 steps
XMP2 pg2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ 4 steps
XMP1 pg1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10 $ 2 steps
XMP0 pg0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ 1 step = 1/64 of gain
XMS4 pg4 g4 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt: nb sits near 0.9 V
XMS3 pg3 g3 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass switch
XMS2 pg2 g2 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass switch
XMS1 pg1 g1 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass switch
XMS0 pg0 g0 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass switch
XD nb nb vss dad_unit mult=80 $ 80 units at 25 uA (gain 16): the larger diode current speeds the gate line, which carries about 80 pF

* amplifier tails, 2.5 uA each whatever the gain code
XMPt nt iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 5 uA
XMnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two amplifier tails
Cwnb nb vss 40f $ bias line along the arrays

* window gates
* Each switch pair takes one gate from (wa, wad) and one from their complements (wab, wadb),
* which lead by one stage, so the overlap midpoints of the NMOS pairs (arrays) and the PMOS pair
* (offset) fall at the same instants. This holds while XMi2 and XMd2 have equal delays.
XMi1n wab win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input inverter, light load on win
XMi1p wab win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for balanced edges
XMi2n wa wab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as XMd2
XMi2p wa wab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as XMd2
XMd1n wadb wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the overlap, kept short against the pump-dump short
XMd1p wadb wa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for balanced edges
XMd2n wad wadb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as XMi2
XMd2p wad wadb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as XMi2
XMlbn vss wad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stands for XMd1 on wa
XMlbp vdd wad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stands for XMd1 on wa

* wp = wa OR wad
XMo1n x1 wa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XMo2n x1 wad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XMo1p o1 wa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=3 $ series pair, 6x
XMo2p x1 wad o1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=3 $ series pair, 6x
XMwpn wp x1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4 $ four pump switches and wire, 60 fF
XMwpp wp x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=4 $ 2x for balanced edges

* wd = wab OR wadb
XMo3n x3 wab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XMo4n x3 wadb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-down
XMo3p o3 wab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=3 $ series pair, 6x
XMo4p x3 wadb o3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=3 $ series pair, 6x
XMwdn wd x3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4 $ four dump switches and wire, 60 fF
XMwdp wd x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=4 $ 2x for balanced edges

* wdb = wa AND wad
XMa1n a1 wa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ series pair, 2x
XMa2n x2 wad a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ series pair, 2x
XMa1p x2 wa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND pull-up
XMa2p x2 wad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND pull-up
XMwdbn wdb x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ offset dump switch and wire, 25 fF
XMwdbp wdb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=2 $ 2x for balanced edges

* wpb = wab AND wadb
XMa3n a3 wab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ series pair, 2x
XMa4n x4 wadb a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ series pair, 2x
XMa3p x4 wab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND pull-up
XMa4p x4 wadb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NAND pull-up
XMwpbn wpb x4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 $ offset pump switch and wire, 25 fF
XMwpbp wpb x4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=2 $ 2x for balanced edges
Cwwp wp vss 25f $ window line along the arrays, longer for the larger units
Cwwd wd vss 25f $ window line along the arrays
Cwwpb wpb vss 10f $ offset gate line
Cwwdb wdb vss 10f $ offset gate line

* array 1
XB15 d1_5 com1 dump nb vss dad_bit mult=32
XB14 d1_4 com1 dump nb vss dad_bit mult=16
XB13 d1_3 com1 dump nb vss dad_bit mult=8
XB12 d1_2 com1 dump nb vss dad_bit mult=4
XB11 d1_1 com1 dump nb vss dad_bit mult=2
XB10 d1_0 com1 dump nb vss dad_bit mult=1
XW1p pump wp com1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ lvt against body effect; 1.2 um2 because the pair's threshold mismatch sets the array's gain
XW1d dump wd com1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ same as pump side

* array 2
XB25 d2_5 com2 dump nb vss dad_bit mult=32
XB24 d2_4 com2 dump nb vss dad_bit mult=16
XB23 d2_3 com2 dump nb vss dad_bit mult=8
XB22 d2_2 com2 dump nb vss dad_bit mult=4
XB21 d2_1 com2 dump nb vss dad_bit mult=2
XB20 d2_0 com2 dump nb vss dad_bit mult=1
XW2p pump wp com2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1
XW2d dump wd com2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1

* array 3
XB35 d3_5 com3 dump nb vss dad_bit mult=32
XB34 d3_4 com3 dump nb vss dad_bit mult=16
XB33 d3_3 com3 dump nb vss dad_bit mult=8
XB32 d3_2 com3 dump nb vss dad_bit mult=4
XB31 d3_1 com3 dump nb vss dad_bit mult=2
XB30 d3_0 com3 dump nb vss dad_bit mult=1
XW3p pump wp com3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1
XW3d dump wd com3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1

* array 4
XB45 d4_5 com4 dump nb vss dad_bit mult=32
XB44 d4_4 com4 dump nb vss dad_bit mult=16
XB43 d4_3 com4 dump nb vss dad_bit mult=8
XB42 d4_2 com4 dump nb vss dad_bit mult=4
XB41 d4_1 com4 dump nb vss dad_bit mult=2
XB40 d4_0 com4 dump nb vss dad_bit mult=1
XW4p pump wp com4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1
XW4d dump wd com4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ as array 1

Cwcom1 com1 vss 10f $ array node wiring, one each
Cwcom2 com2 vss 10f $ array node wiring
Cwcom3 com3 vss 10f $ array node wiring
Cwcom4 com4 vss 10f $ array node wiring

* offset source, 126 units slaved to a replica of one full-scale array
* Low-Vt units keep pg near vdd - 0.6 V, where the replica amplifier's pair still works with
* pump at 1.25 V. Regular-Vt units would match 1.9 times better but put pg at 0.73 V.
XMo ofs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=126 mult=126 $ 39.4 uA, twice the replica
XWop pump wpb ofs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ twice the replica switch for twice its current
XWod dump wdb ofs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ same as pump side
XRn rn1 nb vss dad_unit mult=63 $ replica of a full-scale array, 19.7 uA
XMrc rn2 vdd rn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63 mult=63 $ its bit switches, on
XMrw rep vdd rn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ one array switch, on
XMrp rp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=63 mult=63 $ 63 units against the offset's 126
XMrs rep vss rp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ half the offset switch
XAs rep pump pg nt vdd vss dad_ota_rep
XCcs pg rep sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF Miller
Cwrep rep vss 10f $ replica node

* dump servo, holds dump at v(pump)
XAd dump pump gd nt vdd vss dad_ota_dump
XMsv dump gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 39 uA standing current at about vdd - 0.5 V
XCcd gd dump sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF: dump moves about 8 mV in a window with q = 1
Cwdump dump vss 30f $ dump line along the arrays
Cwpump pump vss 30f $ pump line along the arrays

.ends dad
