* Current-fed four-stage pseudo-differential ring oscillator with a 3-bit band bank

.subckt vco_inverter in out top vss
* pins: in in, out out, top in (ring supply), vss
* Minimum length here, because at 0.3 um the pfet threshold (about 1 V) holds the ring below 1.2 GHz on
* its 1.1 to 1.3 V supply. The mirrors that feed the ring are long instead.
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives about 70 fF to reach 1.2 GHz
XMP out in top top sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x nfet for mobility
.ends vco_inverter

.subckt vco_latch a b top vss
* pins: a b inout (stage outputs), top in (ring supply), vss
XMN1 b a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/2 of main nfet: at 1/3 the common-mode latched ring stayed dead at ss
XMP1 b a top top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/2 of main pfet
XMN2 a b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN1
XMP2 a b top top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP1
.ends vco_latch

.subckt vco_bank node on0 on1 on2 vss
* pins: node inout (ring node), on0..on2 in (switch gates, high adds the capacitor), vss
* A capacitor is in when its band bit is low, so band 7 (all bits high) is the fastest. An off switch
* leaves its plate floating, which then follows the node in series with the junction.
XC0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ unit 16.2 fF, about 0.23 of the fixed node: band 0 below 500 MHz at ff and 125 C
XC1 node s1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=5.54 $ 2 units
XC2 node s2 sky130_fd_pr__cap_mim_m3_1 w=5.54 l=5.54 $ 4 units
XMS0 s0 on0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ Ron*Cu near 10 ps
XMS1 s1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2x unit switch
XMS2 s2 on2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 4x unit switch
Cws node vss 3f $ wire to the bank
.ends vco_bank

.subckt vco_stage inp inn outp outn on0 on1 on2 top vss
* pins: inp inn in, outp outn out, on0..on2 in (bank switches), top in (ring supply), vss
X1 inp outn top vss vco_inverter
X2 inn outp top vss vco_inverter
X3 outp outn top vss vco_latch
X4 outp on0 on1 on2 vss vco_bank
X5 outn on0 on1 on2 vss vco_bank
.ends vco_stage

.subckt vco_feed vctrl iref ring vdd vss
* pins: vctrl in (control voltage), iref in (10 uA sink from bias), ring out (ring current), vdd, vss

* bias unit and fixed ring current
* Every mirror device carries mult as well as m, because the kit scales a FET's mismatch by its own
* area times mult only. With m alone each array matched like one finger.
* The diode sums the bias unit, which rises with temperature, and the threshold reference below,
* which falls with it, so that the ring keeps its range in the cold, where its thresholds are
* higher. The reference gives about 8 uA of 18 at tt. A larger share lifted the loop gain at ss
* and lowered it at ff, a smaller one lost the top band's reach at ss and -40 C.
XMB iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6 $ 6 units of 3 uA, l=4 lowers gm and with it the channel noise
XMF ring fgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=164 mult=164 $ 27x XMB, about 0.47 mA at tt sets the bottom of the window

* threshold reference
* The follower XMR2 holds the gate-source voltage of XMR1 across XRR, so the reference current is
* Vgs/R and falls with temperature. XMR1 only closes the loop, and the current is copied from the
* pfet diode, whose drain current is the resistor's.
XMR1 sgate rtop vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ wide: near threshold at 10 uA
XRR rtop vss vss sky130_fd_pr__res_high_po_0p35 l=58 $ about 59 kOhm: 10 uA at tt
XMR2 pgate sgate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower
XMR3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ lvt: the standard pfet's 1 V threshold left no room for XMR2 at 1.71 V
XMR4 sgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ 1:1 load of XMR1
XCR sgate vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: dominant pole, a step overshoots by 11% at most (0.2 pF: 50% at ff)
XMR5 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3 $ 0.75x XMR3, about 8 uA at tt
XMR6 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ drain near the diode's, so the copy holds over supply
XMR7 iref ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ 1:1 with XMR6 into XMB
Cwr iref vss 5f $ line from the reference

* reference start-up
* A weak pull-up holds XMK2 on, drawing current through the pfet diode, until XMK1 sees the
* reference running.
XMK0 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMK1 kick rtop vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers XMK0 once the reference runs
XMK2 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the loop sets its own point

* feed filter
* The reference currents' noise, mirrored 27 times, would dominate the ring's jitter near the loop
* bandwidth. The mirror gate is therefore filtered near 4 kHz, where the loop still suppresses the
* ring's noise.
XRF1 iref rf1 vss sky130_fd_pr__res_high_po_0p35 l=360 $ three segments, about 1 MOhm
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=360 $ as XRF1
XRF3 rf2 fgate vss sky130_fd_pr__res_high_po_0p35 l=360 $ as XRF1
XCF fgate vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF to vss: the gate starts low, so the diode can pull it up fast
Cwf fgate vss 5f $ wire along the mirror

* power-on bypass
* XMS shorts the filter for a few microseconds after the supply rises, so that the ring current
* settles with the bias unit's diode instead of with the filter's 40 us time constant. XMPU times the
* bypass from the supply alone, which serves a fast ramp (1 us in the vco_startup bench); with a slow
* ramp pon follows the supply, the bypass opens before the ramp ends, and the ring current then
* settles with the filter after all.
XMS fgate por iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kOhm on, near the diode's 1/gm: the gate settles within 0.1 us
XMPU pon vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.5 uA
XCP pon vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF: with XMPU's 0.5 uA the bypass outlasts the bias's settling after a fast ramp
XMIP por pon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static once pon is high
XMIN por pon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* tuning current
XMT tune vctrl tsrc vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt: conducts at 0.55 V, wide for a low overdrive at up to 190 uA (ff)
XRT tsrc vss vss sky130_fd_pr__res_high_po_0p35 l=2.1 $ about 3.1 kOhm sets the slope, so Kvco tracks the loop filter's R1
XMTD tune tune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=30 mult=30 $ W/L 2.5 as at l=2 with a quarter of the gate, so the tune node's pole stays above 30 MHz, 20 times the crossover; m=30 sets the ratio to XMTM; lvt leaves XMT in saturation at 1.25 V
XMTM ring tune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=76 mult=76 $ 2.53x XMTD: Kvco/f near 0.62 per volt at mid window; a low ratio keeps XMT's and XRT's noise gain low
.ends vco_feed

.subckt vco vctrl b2 b1 b0 outp outn iref vdd vss
* pins: vctrl in (control voltage), b2..b0 in (band), outp outn out (ring nodes), iref in (10 uA sink from bias), vdd, vss

Xfeed vctrl iref ring vdd vss vco_feed

* band bits to switch gates
XMI0N on0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, static
XMI0P on0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small inverter, static
XMI1N on1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, static
XMI1P on1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small inverter, static
XMI2N on2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, static
XMI2P on2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small inverter, static

* ring: one crossing between the last stage and the first
X1 outp outn p2 n2 on0 on1 on2 ring vss vco_stage
X2 p2 n2 p3 n3 on0 on1 on2 ring vss vco_stage
X3 p3 n3 p4 n4 on0 on1 on2 ring vss vco_stage
X4 p4 n4 outn outp on0 on1 on2 ring vss vco_stage
.ends vco
