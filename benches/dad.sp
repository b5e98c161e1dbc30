DAD charge per code, offset and gain extremes

.param tvco = {1/617.28e6}
.param tref = 20n
.param gb4 = 1 gb3 = 0 gb2 = 0 gb1 = 0 gb0 = 0
.param ibias = 10u

* supplies, the block alone on vdut
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}
Ibias iref 0 {ibias}

* window, 2 VCO periods every reference period, 8 ns into each slot
Vwin wsrc 0 PULSE(0 {vdd} 8n 50p 50p {2*tvco-50p} {tref})
XBwin wsrc 0 0 vdd vdd win sky130_fd_sc_hd__buf_2

* code groups, changed 1 ns into a slot
* slot plan (2 slots each after 10 idle slots), shared with benches/dad_post.py:
* idle, a1=63, a2=63, a3=63, a4=63, q0 x=0, q0 x=21, q0 x=42, q0 x=63, a1=42, a1=21
* odd bits (5,3,1) make 42, even bits (4,2,0) make 21
.param e = 100p
.func up(k) {k*tref + 1n}
Vo1 o1 0 PWL(0 0 {up(12)} 0 {up(12)+e} {vdd} {up(14)} {vdd} {up(14)+e} 0 {up(20)} 0 {up(20)+e} {vdd} {up(24)} {vdd} {up(24)+e} 0 {up(28)} 0 {up(28)+e} {vdd} {up(30)} {vdd} {up(30)+e} 0)
Ve1 e1 0 PWL(0 0 {up(12)} 0 {up(12)+e} {vdd} {up(14)} {vdd} {up(14)+e} 0 {up(20)} 0 {up(20)+e} {vdd} {up(22)} {vdd} {up(22)+e} 0 {up(24)} 0 {up(24)+e} {vdd} {up(26)} {vdd} {up(26)+e} 0 {up(30)} 0 {up(30)+e} {vdd} {up(32)} {vdd} {up(32)+e} 0)
Vo2 o2 0 PWL(0 0 {up(14)} 0 {up(14)+e} {vdd} {up(16)} {vdd} {up(16)+e} 0 {up(24)} 0 {up(24)+e} {vdd} {up(28)} {vdd} {up(28)+e} 0)
Ve2 e2 0 PWL(0 0 {up(14)} 0 {up(14)+e} {vdd} {up(16)} {vdd} {up(16)+e} 0 {up(22)} 0 {up(22)+e} {vdd} {up(24)} {vdd} {up(24)+e} 0 {up(26)} 0 {up(26)+e} {vdd} {up(28)} {vdd} {up(28)+e} 0)
Vo3 o3 0 PWL(0 0 {up(16)} 0 {up(16)+e} {vdd} {up(18)} {vdd} {up(18)+e} 0 {up(24)} 0 {up(24)+e} {vdd} {up(28)} {vdd} {up(28)+e} 0)
Ve3 e3 0 PWL(0 0 {up(16)} 0 {up(16)+e} {vdd} {up(18)} {vdd} {up(18)+e} 0 {up(22)} 0 {up(22)+e} {vdd} {up(24)} {vdd} {up(24)+e} 0 {up(26)} 0 {up(26)+e} {vdd} {up(28)} {vdd} {up(28)+e} 0)
Vo4 o4 0 PWL(0 0 {up(18)} 0 {up(18)+e} {vdd} {up(24)} {vdd} {up(24)+e} 0)
Ve4 e4 0 PWL(0 0 {up(18)} 0 {up(18)+e} {vdd} {up(22)} {vdd} {up(22)+e} 0 {up(24)} 0 {up(24)+e} {vdd} {up(26)} {vdd} {up(26)+e} 0)

* one kit buffer a bit, as from the logic
XB15 o1 0 0 vdd vdd d1_5 sky130_fd_sc_hd__buf_2
XB14 e1 0 0 vdd vdd d1_4 sky130_fd_sc_hd__buf_2
XB13 o1 0 0 vdd vdd d1_3 sky130_fd_sc_hd__buf_2
XB12 e1 0 0 vdd vdd d1_2 sky130_fd_sc_hd__buf_2
XB11 o1 0 0 vdd vdd d1_1 sky130_fd_sc_hd__buf_2
XB10 e1 0 0 vdd vdd d1_0 sky130_fd_sc_hd__buf_2
XB25 o2 0 0 vdd vdd d2_5 sky130_fd_sc_hd__buf_2
XB24 e2 0 0 vdd vdd d2_4 sky130_fd_sc_hd__buf_2
XB23 o2 0 0 vdd vdd d2_3 sky130_fd_sc_hd__buf_2
XB22 e2 0 0 vdd vdd d2_2 sky130_fd_sc_hd__buf_2
XB21 o2 0 0 vdd vdd d2_1 sky130_fd_sc_hd__buf_2
XB20 e2 0 0 vdd vdd d2_0 sky130_fd_sc_hd__buf_2
XB35 o3 0 0 vdd vdd d3_5 sky130_fd_sc_hd__buf_2
XB34 e3 0 0 vdd vdd d3_4 sky130_fd_sc_hd__buf_2
XB33 o3 0 0 vdd vdd d3_3 sky130_fd_sc_hd__buf_2
XB32 e3 0 0 vdd vdd d3_2 sky130_fd_sc_hd__buf_2
XB31 o3 0 0 vdd vdd d3_1 sky130_fd_sc_hd__buf_2
XB30 e3 0 0 vdd vdd d3_0 sky130_fd_sc_hd__buf_2
XB45 o4 0 0 vdd vdd d4_5 sky130_fd_sc_hd__buf_2
XB44 e4 0 0 vdd vdd d4_4 sky130_fd_sc_hd__buf_2
XB43 o4 0 0 vdd vdd d4_3 sky130_fd_sc_hd__buf_2
XB42 e4 0 0 vdd vdd d4_2 sky130_fd_sc_hd__buf_2
XB41 o4 0 0 vdd vdd d4_1 sky130_fd_sc_hd__buf_2
XB40 e4 0 0 vdd vdd d4_0 sky130_fd_sc_hd__buf_2

* gain code, set per run
Vg4 gs4 0 {vdd*gb4}
Vg3 gs3 0 {vdd*gb3}
Vg2 gs2 0 {vdd*gb2}
Vg1 gs1 0 {vdd*gb1}
Vg0 gs0 0 {vdd*gb0}
XBg4 gs4 0 0 vdd vdd g4 sky130_fd_sc_hd__buf_2
XBg3 gs3 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_2
XBg2 gs2 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_2
XBg1 gs1 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_2
XBg0 gs0 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_2

XDUT d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win g4 g3 g2 g1 g0 pump iref vdut 0 dad

* pump held at the window centre
* The source feeds pump through 100 ohm with 5.4 pF standing for C2, so the
* ammeter current is smooth (0.54 ns) and every slot still holds its whole charge.
Cpump pump 0 5.4p
Rpump pump pamm 100
Vamm pamm pfix 0
Vpump pfix 0 0.9

.control
set num_threads=1
option reltol=1e-4

* gain 16, whole plan
tran 10p 640n 0 32p
wrdata dad_g16.txt i(vamm) i(vdut) v(vdut)

* gain 0 and 31, idle and a1=63 only
alterparam gb4=0
reset
tran 10p 280n 0 32p
wrdata dad_g0.txt i(vamm) i(vdut) v(vdut)
alterparam gb4=1
alterparam gb3=1
alterparam gb2=1
alterparam gb1=1
alterparam gb0=1
reset
tran 10p 280n 0 32p
wrdata dad_g31.txt i(vamm) i(vdut) v(vdut)

* gain 16 at 8 and 12 uA bias, idle and a1=63 only
alterparam gb3=0
alterparam gb2=0
alterparam gb1=0
alterparam gb0=0
alterparam ibias=8u
reset
tran 10p 280n 0 32p
wrdata dad_i8.txt i(vamm) i(vdut) v(vdut)
alterparam ibias=12u
reset
tran 10p 280n 0 32p
wrdata dad_i12.txt i(vamm) i(vdut) v(vdut)
.endc
.end
