* D/A differentiator: four 6-bit sinking arrays, offset source and gain DAC

* gate load for the small bits, so that each driver sees about 8 units a drive strength
.subckt dad_load on off vss mult=1
XMp vss on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} $ as a pump switch
XMd vss off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} $ as a dump switch
.ends dad_load

* unit sink cell, LSB = 50 uA / 64 at gain 16
.subckt dad_ncell on off pump dump nb vss mult=1
XMs tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={mult} mult={mult} $ 4 um2 for about 1% matching a unit
XMp pump on tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ minimum switch, small tail capacitance
XMd dump off tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ same as pump side
.ends dad_ncell

* unit source cell for the offset and its replica
.subckt dad_pcell on off pump dump pg vdd mult=1
XMs tail pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mult} mult={mult} $ W/L 1 keeps Vsd low for vctrl 1.25 V at 1.71 V
XMp pump on tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ minimum switch
XMd dump off tail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mult} mult={mult} $ same as pump side
.ends dad_pcell

* amplifier for the replica loops, out = A (inp - inn)
* The input pair is low-Vt and the loads are mirrored so that the inputs cover 0.55 to 1.25 V at 1.71 V.
.subckt dad_ota inp inn out nb vdd vss
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 4 LSB tail, 3.1 uA
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the tail above 0.1 V at 0.55 V in
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched pair
XM3 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps x1 above the tail at 1.25 V in
XM4 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM3
XM5 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
XM6 y x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
XM7 y y vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink mirror
XM8 out y vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM7
.ends dad_ota

.subckt dad d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win g4 g3 g2 g1 g0 pump iref vdd vss

* gain DAC, (48 + g) x 0.39 uA into the array diode
XMPd iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 $ 10 uA over 128 units
XMPf nb iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=240 $ 48 steps of 5 units, gain 0.75
XMP4 pg4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80 $ 16 steps
XMP3 pg3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 $ 8 steps
XMP2 pg2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ 4 steps
XMP1 pg1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ 2 steps
XMP0 pg0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ 1 step = 1/64 of gain
XMS4 pg4 g4 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass switch, tiny current
XMS3 pg3 g3 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass switch
XMS2 pg2 g2 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass switch
XMS1 pg1 g1 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass switch
XMS0 pg0 g0 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass switch
XMnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ 32 LSB diode, 25 uA at gain 16
Cwnb nb vss 20f $ bias line along the arrays

* window fan-out with overlap
* The pump side opens on win and closes on win delayed, the dump side the other way round,
* so that every cell is make-before-break at both edges. A gap would let the tail node
* drift and lose part of the charge, about 3% of the offset for a 50 ps gap.
XBw win vss vss vdd vdd wini sky130_fd_sc_hd__buf_4 $ isolates the block input
XBd1 wini vss vss vdd vdd wind1 sky130_fd_sc_hd__buf_1 $ overlap delay, about 150 ps in three stages
XBd2 wind1 vss vss vdd vdd wind2 sky130_fd_sc_hd__buf_1 $ second stage
XBd3 wind2 vss vss vdd vdd wind sky130_fd_sc_hd__buf_1 $ third stage
XWo wini wind vss vss vdd vdd wor sky130_fd_sc_hd__or2_4 $ pump window, drives 25 gates
XWa wini wind vss vss vdd vdd wand sky130_fd_sc_hd__and2_4 $ dump-off window, drives 25 gates
Cwwor wor vss 30f $ window line along the arrays
Cwwand wand vss 30f $ window line along the arrays

* array 1
XA15 d1_5 wor vss vss vdd vdd on1_5 sky130_fd_sc_hd__and2_4
XN15 d1_5 wand vss vss vdd vdd off1_5 sky130_fd_sc_hd__nand2_4
XA14 d1_4 wor vss vss vdd vdd on1_4 sky130_fd_sc_hd__and2_2
XN14 d1_4 wand vss vss vdd vdd off1_4 sky130_fd_sc_hd__nand2_2
XA13 d1_3 wor vss vss vdd vdd on1_3 sky130_fd_sc_hd__and2_1
XN13 d1_3 wand vss vss vdd vdd off1_3 sky130_fd_sc_hd__nand2_1
XA12 d1_2 wor vss vss vdd vdd on1_2 sky130_fd_sc_hd__and2_1
XN12 d1_2 wand vss vss vdd vdd off1_2 sky130_fd_sc_hd__nand2_1
XA11 d1_1 wor vss vss vdd vdd on1_1 sky130_fd_sc_hd__and2_1
XN11 d1_1 wand vss vss vdd vdd off1_1 sky130_fd_sc_hd__nand2_1
XA10 d1_0 wor vss vss vdd vdd on1_0 sky130_fd_sc_hd__and2_1
XN10 d1_0 wand vss vss vdd vdd off1_0 sky130_fd_sc_hd__nand2_1
XC15 on1_5 off1_5 pump dump nb vss dad_ncell mult=32
XC14 on1_4 off1_4 pump dump nb vss dad_ncell mult=16
XC13 on1_3 off1_3 pump dump nb vss dad_ncell mult=8
XC12 on1_2 off1_2 pump dump nb vss dad_ncell mult=4
XC11 on1_1 off1_1 pump dump nb vss dad_ncell mult=2
XC10 on1_0 off1_0 pump dump nb vss dad_ncell mult=1
XL12 on1_2 off1_2 vss dad_load mult=4
XL11 on1_1 off1_1 vss dad_load mult=6
XL10 on1_0 off1_0 vss dad_load mult=7

* array 2
XA25 d2_5 wor vss vss vdd vdd on2_5 sky130_fd_sc_hd__and2_4
XN25 d2_5 wand vss vss vdd vdd off2_5 sky130_fd_sc_hd__nand2_4
XA24 d2_4 wor vss vss vdd vdd on2_4 sky130_fd_sc_hd__and2_2
XN24 d2_4 wand vss vss vdd vdd off2_4 sky130_fd_sc_hd__nand2_2
XA23 d2_3 wor vss vss vdd vdd on2_3 sky130_fd_sc_hd__and2_1
XN23 d2_3 wand vss vss vdd vdd off2_3 sky130_fd_sc_hd__nand2_1
XA22 d2_2 wor vss vss vdd vdd on2_2 sky130_fd_sc_hd__and2_1
XN22 d2_2 wand vss vss vdd vdd off2_2 sky130_fd_sc_hd__nand2_1
XA21 d2_1 wor vss vss vdd vdd on2_1 sky130_fd_sc_hd__and2_1
XN21 d2_1 wand vss vss vdd vdd off2_1 sky130_fd_sc_hd__nand2_1
XA20 d2_0 wor vss vss vdd vdd on2_0 sky130_fd_sc_hd__and2_1
XN20 d2_0 wand vss vss vdd vdd off2_0 sky130_fd_sc_hd__nand2_1
XC25 on2_5 off2_5 pump dump nb vss dad_ncell mult=32
XC24 on2_4 off2_4 pump dump nb vss dad_ncell mult=16
XC23 on2_3 off2_3 pump dump nb vss dad_ncell mult=8
XC22 on2_2 off2_2 pump dump nb vss dad_ncell mult=4
XC21 on2_1 off2_1 pump dump nb vss dad_ncell mult=2
XC20 on2_0 off2_0 pump dump nb vss dad_ncell mult=1
XL22 on2_2 off2_2 vss dad_load mult=4
XL21 on2_1 off2_1 vss dad_load mult=6
XL20 on2_0 off2_0 vss dad_load mult=7

* array 3
XA35 d3_5 wor vss vss vdd vdd on3_5 sky130_fd_sc_hd__and2_4
XN35 d3_5 wand vss vss vdd vdd off3_5 sky130_fd_sc_hd__nand2_4
XA34 d3_4 wor vss vss vdd vdd on3_4 sky130_fd_sc_hd__and2_2
XN34 d3_4 wand vss vss vdd vdd off3_4 sky130_fd_sc_hd__nand2_2
XA33 d3_3 wor vss vss vdd vdd on3_3 sky130_fd_sc_hd__and2_1
XN33 d3_3 wand vss vss vdd vdd off3_3 sky130_fd_sc_hd__nand2_1
XA32 d3_2 wor vss vss vdd vdd on3_2 sky130_fd_sc_hd__and2_1
XN32 d3_2 wand vss vss vdd vdd off3_2 sky130_fd_sc_hd__nand2_1
XA31 d3_1 wor vss vss vdd vdd on3_1 sky130_fd_sc_hd__and2_1
XN31 d3_1 wand vss vss vdd vdd off3_1 sky130_fd_sc_hd__nand2_1
XA30 d3_0 wor vss vss vdd vdd on3_0 sky130_fd_sc_hd__and2_1
XN30 d3_0 wand vss vss vdd vdd off3_0 sky130_fd_sc_hd__nand2_1
XC35 on3_5 off3_5 pump dump nb vss dad_ncell mult=32
XC34 on3_4 off3_4 pump dump nb vss dad_ncell mult=16
XC33 on3_3 off3_3 pump dump nb vss dad_ncell mult=8
XC32 on3_2 off3_2 pump dump nb vss dad_ncell mult=4
XC31 on3_1 off3_1 pump dump nb vss dad_ncell mult=2
XC30 on3_0 off3_0 pump dump nb vss dad_ncell mult=1
XL32 on3_2 off3_2 vss dad_load mult=4
XL31 on3_1 off3_1 vss dad_load mult=6
XL30 on3_0 off3_0 vss dad_load mult=7

* array 4
XA45 d4_5 wor vss vss vdd vdd on4_5 sky130_fd_sc_hd__and2_4
XN45 d4_5 wand vss vss vdd vdd off4_5 sky130_fd_sc_hd__nand2_4
XA44 d4_4 wor vss vss vdd vdd on4_4 sky130_fd_sc_hd__and2_2
XN44 d4_4 wand vss vss vdd vdd off4_4 sky130_fd_sc_hd__nand2_2
XA43 d4_3 wor vss vss vdd vdd on4_3 sky130_fd_sc_hd__and2_1
XN43 d4_3 wand vss vss vdd vdd off4_3 sky130_fd_sc_hd__nand2_1
XA42 d4_2 wor vss vss vdd vdd on4_2 sky130_fd_sc_hd__and2_1
XN42 d4_2 wand vss vss vdd vdd off4_2 sky130_fd_sc_hd__nand2_1
XA41 d4_1 wor vss vss vdd vdd on4_1 sky130_fd_sc_hd__and2_1
XN41 d4_1 wand vss vss vdd vdd off4_1 sky130_fd_sc_hd__nand2_1
XA40 d4_0 wor vss vss vdd vdd on4_0 sky130_fd_sc_hd__and2_1
XN40 d4_0 wand vss vss vdd vdd off4_0 sky130_fd_sc_hd__nand2_1
XC45 on4_5 off4_5 pump dump nb vss dad_ncell mult=32
XC44 on4_4 off4_4 pump dump nb vss dad_ncell mult=16
XC43 on4_3 off4_3 pump dump nb vss dad_ncell mult=8
XC42 on4_2 off4_2 pump dump nb vss dad_ncell mult=4
XC41 on4_1 off4_1 pump dump nb vss dad_ncell mult=2
XC40 on4_0 off4_0 pump dump nb vss dad_ncell mult=1
XL42 on4_2 off4_2 vss dad_load mult=4
XL41 on4_1 off4_1 vss dad_load mult=6
XL40 on4_0 off4_0 vss dad_load mult=7
* offset source, 126 LSB slaved to a full-scale replica array
XGoa vdd wand vss vss vdd vdd offoff sky130_fd_sc_hd__and2_4 $ 126 units, strongest and2
XGon vdd wor vss vss vdd vdd offon sky130_fd_sc_hd__nand2_8 $ 126 units, about 16 a drive strength
XCo offon offoff pump dump pg vdd dad_pcell mult=126
XCrn vdd vss rep rep nb vss dad_ncell mult=64
XCrp vss vdd rep rep pg vdd dad_pcell mult=64
XAs rep pump pg nb vdd vss dad_ota
XCcs pg rep sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF Miller, about 2 MHz loop
Cwrep rep vss 10f $ replica node

* dump servo, holds dump at v(pump)
XAd dump pump gd nb vdd vss dad_ota
XMo dump gd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ up to 250 uA with 0.46 V across at 1.71 V
XCcd gd dump sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF holds dump within tens of mV through a window
Cwdump dump vss 30f $ dump line along the arrays
Cwpump pump vss 30f $ pump line along the arrays

.ends dad
