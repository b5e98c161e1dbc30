DAD bit currents with the window held open and the pump at vmid

vdd vdd 0 {vdd}
vss vss 0 0

* bias block, the other outputs into the supply
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_cp iref_cp vdd 0
viref_vco iref_vco vdd 0

* window held open through the kit buffer
vwin wins 0 {vdd}
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* code levels, one kit buffer each after the DAD
vb15 c1_5 0 0
vb14 c1_4 0 0
vb13 c1_3 0 0
vb12 c1_2 0 0
vb11 c1_1 0 0
vb10 c1_0 0 0
vb25 c2_5 0 0
vb24 c2_4 0 0
vb23 c2_3 0 0
vb22 c2_2 0 0
vb21 c2_1 0 0
vb20 c2_0 0 0
vb35 c3_5 0 0
vb34 c3_4 0 0
vb33 c3_3 0 0
vb32 c3_2 0 0
vb31 c3_1 0 0
vb30 c3_0 0 0
vb45 c4_5 0 0
vb44 c4_4 0 0
vb43 c4_3 0 0
vb42 c4_2 0 0
vb41 c4_1 0 0
vb40 c4_0 0 0

* gain code 16, kit tie cells
Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1

XDUT d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win tiehi tielo tielo tielo tielo pump iref_dad vdd vss dad

* code drivers
* The buffers are placed after the DAD, so that the DAD draws the same mismatch here as in the
* window deck.
XD15 c1_5 vss vss vdd vdd d1_5 sky130_fd_sc_hd__buf_1
XD14 c1_4 vss vss vdd vdd d1_4 sky130_fd_sc_hd__buf_1
XD13 c1_3 vss vss vdd vdd d1_3 sky130_fd_sc_hd__buf_1
XD12 c1_2 vss vss vdd vdd d1_2 sky130_fd_sc_hd__buf_1
XD11 c1_1 vss vss vdd vdd d1_1 sky130_fd_sc_hd__buf_1
XD10 c1_0 vss vss vdd vdd d1_0 sky130_fd_sc_hd__buf_1
XD25 c2_5 vss vss vdd vdd d2_5 sky130_fd_sc_hd__buf_1
XD24 c2_4 vss vss vdd vdd d2_4 sky130_fd_sc_hd__buf_1
XD23 c2_3 vss vss vdd vdd d2_3 sky130_fd_sc_hd__buf_1
XD22 c2_2 vss vss vdd vdd d2_2 sky130_fd_sc_hd__buf_1
XD21 c2_1 vss vss vdd vdd d2_1 sky130_fd_sc_hd__buf_1
XD20 c2_0 vss vss vdd vdd d2_0 sky130_fd_sc_hd__buf_1
XD35 c3_5 vss vss vdd vdd d3_5 sky130_fd_sc_hd__buf_1
XD34 c3_4 vss vss vdd vdd d3_4 sky130_fd_sc_hd__buf_1
XD33 c3_3 vss vss vdd vdd d3_3 sky130_fd_sc_hd__buf_1
XD32 c3_2 vss vss vdd vdd d3_2 sky130_fd_sc_hd__buf_1
XD31 c3_1 vss vss vdd vdd d3_1 sky130_fd_sc_hd__buf_1
XD30 c3_0 vss vss vdd vdd d3_0 sky130_fd_sc_hd__buf_1
XD45 c4_5 vss vss vdd vdd d4_5 sky130_fd_sc_hd__buf_1
XD44 c4_4 vss vss vdd vdd d4_4 sky130_fd_sc_hd__buf_1
XD43 c4_3 vss vss vdd vdd d4_3 sky130_fd_sc_hd__buf_1
XD42 c4_2 vss vss vdd vdd d4_2 sky130_fd_sc_hd__buf_1
XD41 c4_1 vss vss vdd vdd d4_1 sky130_fd_sc_hd__buf_1
XD40 c4_0 vss vss vdd vdd d4_0 sky130_fd_sc_hd__buf_1

* pump held at vmid
* An ideal source holds it here, because the figures are currents at a fixed pump level.
vamm pump pumpf 0
vhold hold 0 0.9
rhold hold pumpf 1

.control
set num_threads=1
option klu

* A 1 TOhm shunt on every node lets each operating point converge without a long gmin search.
* The plain Newton start never converges here, so every point goes straight to gmin stepping.
option gshunt=1e-12
option noopiter

* ladder: every bit off, then each array's bits on one at a time, least significant first
* One array is turned off again before the next one counts. With every array at 63 the dump node
* would carry no array current, and its servo would leave the linear range.
op
let level = v(vmid)
let high = v(vdd)
set high = $&high
alter vhold dc = $&level
op
print i(vamm) > dad_bits.txt
foreach array 1 2 3 4
  foreach bit 0 1 2 3 4 5
    alter vb$array$bit dc = $high
    op
    print i(vamm) >> dad_bits.txt
  end
  foreach bit 0 1 2 3 4 5
    alter vb$array$bit dc = 0
  end
end
.endc
.end
