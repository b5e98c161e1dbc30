* Multi-modulus divider: four TSPC 2/3 cells, modulus = p[4:0] (7 to 31), retimed div, win and share

.subckt mmd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
* pins: a in, y out, vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
.ends mmd_inv

* TSPC stages 2 and 3: q takes the level of x at the rising clock edge
.subckt mmd_tail x ck q vdd vss wn=0.42 wp=0.84
* pins: x in (data), ck in (clock), q out, vdd vss
XMP1 y ck vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ precharge
XMN1 y x n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMN2 n1 ck vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMP2 q y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMN3 q ck n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMN4 n2 y vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
.ends mmd_tail

* TSPC delay flop: q takes the complement of a at the rising clock edge
.subckt mmd_shift a ck q vdd vss wn=0.42 wp=0.84
* pins: a in (data), ck in (clock), q out, vdd vss
XMP1 x ck n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ clock device next to the stored node
XMP2 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMN1 x a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
Xt x ck q vdd vss mmd_tail wn={wn} wp={wp}
.ends mmd_shift

* 2/3 cell, states (f, m): decide (0, 0), swallow request (1, 1), then (1, 0) when p is set
* next fb = not (fb or (m and p)), next mb = not (fb and mi)
* The clock PMOS of each first stage sits next to the stored node. At the supply end its stack
* node would share charge with a low stored node once the clock is high and flip the flop.
.subckt mmd_cell ck p mi fb f mb m vdd vss wn=0.42 wp=0.84 wo=0.42
* pins: ck in (clock from the previous cell), p in (modulus bit), mi in (modulus control from the next cell), fb out (divide flop), f out (fb buffered, the next cell's clock), mb out (modulus flop), m out (mb buffered, modulus control to the previous cell), vdd vss
XMF1 xf ck a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ three in series: same width as the stack
XMF2 b fb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMF3 a m b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMF4 a p b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMF5 xf fb vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMF6 xf m c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMF7 c p vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
Xtf xf ck fb vdd vss mmd_tail wn={wn} wp={wp}
XMM1 xm ck d vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMM2 d fb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMM3 d mi vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set per instance
XMM4 xm fb e vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
XMM5 e mi vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set per instance
Xtm xm ck mb vdd vss mmd_tail wn={wn} wp={wp}
Xif fb f vdd vss mmd_inv wn={wo} wp={2*wo}
Xim mb m vdd vss mmd_inv wn={wo} wp={2*wo}
.ends mmd_cell

.subckt mmd clk clkb p4 p3 p2 p1 p0 div win share vdd vss
* pins: clk clkb in (ring nodes), p4..p0 in (modulus), div out (detector and logic clock), win out (DAD window), share out (sampling switch and comparator clock)

* differential to CMOS, self-biased complementary pair
XM1 bias clk ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: enough gain to square the ring swing at its top frequency
XM2 amp clkb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
XM3 bias clk ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x XM1 for pmos mobility
XM4 amp clkb ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XM5 ns bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail carries both sides
XM6 ps bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XM5 for pmos mobility
Xsq amp ckn vdd vss mmd_inv wn=1 wp=2 $ squares the pair output into the clock driver
Xck ckn ck vdd vss mmd_inv wn=3 wp=6 $ 3x: cell 0, three retiming flops and the inverted clock, about 45 fF
Cwck ck vss 8f $ clock spine to five flops

* chain, cell 0 at the VCO rate and cell 3 last, each reading mi from the cell above
Xc0 ck pr0 m1 fb0 f0 mb0 m0 vdd vss mmd_cell wn=0.84 wp=1.26 wo=0.84 $ top rate: stage delays near 60 ps at 1.5 GHz; f0 clocks cell 1
Xc1 f0 pr1 m2 fb1 f1 mb1 m1 vdd vss mmd_cell wn=0.64 wp=1 wo=0.42 $ half rate
Xc2 ck2 pr2 m3 fb2 f2 mb2 m2 vdd vss mmd_cell wn=0.42 wp=0.84 wo=0.42 $ quarter rate, minimum
Xc3 ck3 pr3 vdd fb3 f3 mb3 m3 vdd vss mmd_cell wn=0.42 wp=0.84 wo=0.42 $ last cell: mi tied high
Cwf0 f0 vss 3f $ cell 0 to cell 1

* Cells 2 and 3 stop with a low clock while held, so weak keepers hold their outputs.
Xk2f f2 fb2 vdd vss mmd_inv wn=0.42 wp=0.42 l=1 $ weak: stage 3 must overdrive it
Xk2m m2 mb2 vdd vss mmd_inv wn=0.42 wp=0.42 l=1 $ weak: stage 3 must overdrive it
Xk3f f3 fb3 vdd vss mmd_inv wn=0.42 wp=0.42 l=1 $ weak: stage 3 must overdrive it
Xk3m m3 mb3 vdd vss mmd_inv wn=0.42 wp=0.42 l=1 $ weak: stage 3 must overdrive it

* hold of cell 2: swallow request (m2) while p4 = p3 = 0, latched while f1 is high
XH2P1 hb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH2P2 hb2 npr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH2P3 hb2 npr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH2N1 hb2 m2 h2a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
XH2N2 h2a npr4 h2b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
XH2N3 h2b npr3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
XL2P1 hl2 f1 l2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch open while f1 is low
XL2P2 l2a hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XL2N1 l2b hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL2N2 hl2 fb1 l2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XG2P1 g2a fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series drive the 8 clock gates of cell 2
XG2P2 ck2 hl2 g2a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XG2N1 ck2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XG2N2 ck2 hl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* hold of cell 3: swallow request (m3) while p4 = 0, latched while cell 2 is in (1, 0)
* The latch stays open through cell 2's swallow request, so releasing cell 3 while cell 2 is
* held there gives cell 3 one clock edge. That edge is the step it needs to rejoin a four-cell chain.
XH3P1 hb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH3P2 hb3 npr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH3N1 hb3 m3 h3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XH3N2 h3a npr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XL3P1 hl3 f2 l3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while f2 is low
XL3P2 hl3 mb2 l3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ or while m2 is high
XL3P3 l3a hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XL3N1 l3b hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL3N2 hl3 fb2 l3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open while f2 is low
XL3N3 hl3 m2 l3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ or while m2 is high
XG3P1 g3a fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series drive the 8 clock gates of cell 3
XG3P2 ck3 hl3 g3a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XG3N1 ck3 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XG3N2 ck3 hl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* modulus register: clocked inverters open while load is high, the first four periods of win
* p changes only after div falls, a period after load falls, so a latch loads what a flop on load's
* rising edge would. Its output node is dynamic for at most one divider cycle.
XR0P1 npr0 loadb r0a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR0P2 r0a p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR0N1 r0b p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: two periods to settle
XR0N2 npr0 load r0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xr0 npr0 pr0 vdd vss mmd_inv wn=0.42 wp=0.84 $ drives two gates of cell 0
XR1P1 npr1 loadb r1a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR1P2 r1a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR1N1 r1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR1N2 npr1 load r1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xr1 npr1 pr1 vdd vss mmd_inv wn=0.42 wp=0.84 $ minimum
XR2P1 npr2 loadb r2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR2P2 r2a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR2N1 r2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR2N2 npr2 load r2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xr2 npr2 pr2 vdd vss mmd_inv wn=0.42 wp=0.84 $ minimum
XR3P1 npr3 loadb r3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR3P2 r3a p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR3N1 r3b p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR3N2 npr3 load r3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xr3 npr3 pr3 vdd vss mmd_inv wn=0.42 wp=0.84 $ minimum
XR4P1 npr4 loadb r4a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR4P2 r4a p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos for mobility
XR4N1 r4b p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR4N2 npr4 load r4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cwp npr4 vss 1f $ register to both hold gates

* retiming on both clock phases, m0 rising at VCO edge k: win from k+1 to k+6, div from k+3.5
* to k+6, share from k+6.5 to k+7.5, so win sits 2.5 periods either side of div's rising edge
* a, b and c form a one-shot Johnson counter on ck: 100, 110, 111, 011, 001, 000
* next ab = not (m0 or (a and cb))
XA1 xa ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as cell 0
XA2 a2 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as cell 0
XA3 a1 a a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as cell 0
XA4 a1 cb a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as cell 0
XA5 xa m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as cell 0
XA6 xa a a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as cell 0
XA7 a3 cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as cell 0
Xta xa ck ab vdd vss mmd_tail wn=0.84 wp=1.26 $ as cell 0
Xa ab a vdd vss mmd_inv wn=0.84 wp=1.26 $ own first stage, win and load gates
XB ab ck b vdd vss mmd_shift wn=0.84 wp=1.26 $ as cell 0
XC b ck cb vdd vss mmd_shift wn=0.84 wp=1.26 $ as cell 0
Xc cb c vdd vss mmd_inv wn=0.84 wp=1.26 $ win and div gates

* falling-edge flops on an inverted clock
Xckb ck ckb vdd vss mmd_inv wn=1 wp=2 $ two flops, about 15 fF
XD cb ckb d vdd vss mmd_shift wn=0.84 wp=1.26 $ as cell 0
* next shareb = not (d and cb)
XS1 xs ckb s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as cell 0
XS2 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one conducts
XS3 s1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, one conducts
XS4 xs d s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
XS5 s2 cb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xts xs ckb shareb vdd vss mmd_tail wn=0.84 wp=1.26 $ as cell 0

* outputs: win = a or c, div = d and c, load = a or b
XWP1 wn1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, 4x the NMOS
XWP2 winb c wn1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series
XWN1 winb a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ parallel
XWN2 winb c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ parallel
Xwo winb win vdd vss mmd_inv wn=1.5 wp=3 $ 20 fF of DAD switches in 60 ps
XDP1 divb d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel
XDP2 divb c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel
XDN1 divb d dn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
XDN2 dn1 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xdo divb div vdd vss mmd_inv wn=1 wp=2 $ detector input, logic clock buffer and two flops
XLP1 ln1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 4x the NMOS
XLP2 loadb b ln1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XLN1 loadb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLN2 loadb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xlo loadb load vdd vss mmd_inv wn=0.84 wp=1.68 $ ten register gates
* Two slow inverters hold share back by about 0.3 ns. Without them the window's fall and share's
* rise came 0.28 periods apart in the divider bench instead of half a period, 0.49 ns at 617 MHz.
Xsd1 shareb sd1 vdd vss mmd_inv wn=0.42 wp=0.84 l=0.5 $ long: the delay
Xsd2 sd1 sd2 vdd vss mmd_inv wn=0.42 wp=0.84 l=0.5 $ long: the delay
Xso sd2 share vdd vss mmd_inv wn=1 wp=2 $ inverting: filter switch gate and comparator clock
.ends mmd
