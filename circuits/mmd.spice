* Multi-modulus divider: 2/3 chain, modulus = p[4:0] (4 to 31), retimed div and win

* plain 2/3 cell for the two fast stages
.subckt mmd_cell ck p modin fo mod swallowb vdd vss
Xstb q1 q2 vss vss vdd vdd stb sky130_fd_sc_hd__nor2_1
Xnsw p modin vss vss vdd vdd nsw sky130_fd_sc_hd__nand2_1
Xd1 q2 nsw q1 vss vss vdd vdd d1 sky130_fd_sc_hd__o21ba_1
Xd2 stb p modin vss vss vdd vdd d2 sky130_fd_sc_hd__and3_1
Xdm stb modin vss vss vdd vdd dm sky130_fd_sc_hd__and2_1
Xq1 ck d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xq2 ck d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
Xm ck dm vss vss vdd vdd mod sky130_fd_sc_hd__dfxtp_1
Xfo q1 vss vss vdd vdd fo sky130_fd_sc_hd__buf_2
Xsw q2 vss vss vdd vdd swallowb sky130_fd_sc_hd__inv_1
.ends mmd_cell

* 2/3 cell with a hold flag and forced state, for the two slow stages
* While hold is high the cell state is forced through set/reset to (q1, q2, mod) given by
* s1/r1, s2/r2, sm/rm. The flag is set when the cell decides while nact is high. It clears on the
* next clock once nact is low, or at once through releaseb.
.subckt mmd_cell_hold ck p modin nact releaseb s1 r1 s2 r2 sm rm fo mod hold swallowb vdd vss
Xstb q1 q2 vss vss vdd vdd stb sky130_fd_sc_hd__nor2_1
Xnsw p modin vss vss vdd vdd nsw sky130_fd_sc_hd__nand2_1
Xd1 q2 nsw q1 vss vss vdd vdd d1 sky130_fd_sc_hd__o21ba_1
Xd2 stb p modin vss vss vdd vdd d2 sky130_fd_sc_hd__and3_1
Xdm stb modin vss vss vdd vdd dm sky130_fd_sc_hd__and2_1
Xdh hold dm nact vss vss vdd vdd dh sky130_fd_sc_hd__o21a_1
Xq1 ck d1 r1 s1 vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfbbp_1
Xq2 ck d2 r2 s2 vss vss vdd vdd q2 swallowb sky130_fd_sc_hd__dfbbp_1
Xm ck dm rm sm vss vss vdd vdd mod modn sky130_fd_sc_hd__dfbbp_1
Xh ck dh releaseb vss vss vdd vdd hold sky130_fd_sc_hd__dfrtp_1
Xfo q1 vss vss vdd vdd fo sky130_fd_sc_hd__buf_2
.ends mmd_cell_hold

.subckt mmd clk clkb p4 p3 p2 p1 p0 div win vdd vss

* differential to CMOS, self-biased complementary pair
XM1 bias clk ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: enough gain to square a 1.5 GHz ring swing of 0.1 to 1.3 V
XM2 amp clkb ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
XM3 bias clk ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x XM1 for pmos mobility
XM4 amp clkb ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XM5 ns bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail carries both sides
XM6 ps bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XM5 for pmos mobility
Xsq amp vss vss vdd vdd ckn sky130_fd_sc_hd__inv_2
Xck ckn vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_4
Cwck ck vss 10f $ clock spine to eight flops

* chain: cell 0 at the VCO rate, cell 3 last
Xc0 ck pr0 m1 fo0 m0 sw0b vdd vss mmd_cell
Xc1 fo0 pr1 m2 fo1 m1 sw1b vdd vss mmd_cell
Xc2 fo1 pr2 m3 nact2 rel2b s21 r21 r21 s21 nhold2 vdd fo2 m2 hold2 sw2b vdd vss mmd_cell_hold
Xc3 fo2 pr3 vdd npr4 rel3b s31 r31 s32 r32 s3m r3m fo3 m3 hold3 sw3b vdd vss mmd_cell_hold
Cwfo0 fo0 vss 3f $ cell 0 to cell 1

* forced state of cell 2: as just after a decision, (q1 q2 mod) = (~p2 p2 1)
Xf2a hold2 pr2 vss vss vdd vdd r21 sky130_fd_sc_hd__nand2_1
Xf2b hold2 npr2 vss vss vdd vdd s21 sky130_fd_sc_hd__nand2_1
Xf2c hold2 vss vss vdd vdd nhold2 sky130_fd_sc_hd__inv_1

* forced state of cell 3: as just after a decision, or one step on when cell 2 is held
* and the new modulus needs all four cells with p2 = 0
Xf3 hold3 hold2 vss vss vdd vdd f3 sky130_fd_sc_hd__or2_1
Xadv hold2 pr4 npr2 vss vss vdd vdd adv sky130_fd_sc_hd__and3_1
Xnadv adv vss vss vdd vdd nadv sky130_fd_sc_hd__inv_1
Xx1 pr3 adv vss vss vdd vdd x1 sky130_fd_sc_hd__xnor2_1
Xt1 npr4 x1 vss vss vdd vdd t1 sky130_fd_sc_hd__or2_1
Xnt1 t1 vss vss vdd vdd nt1 sky130_fd_sc_hd__inv_1
Xt2 nadv pr3 pr4 vss vss vdd vdd t2 sky130_fd_sc_hd__and3_1
Xnt2 t2 vss vss vdd vdd nt2 sky130_fd_sc_hd__inv_1
Xs31 f3 t1 vss vss vdd vdd s31 sky130_fd_sc_hd__nand2_1
Xr31 f3 nt1 vss vss vdd vdd r31 sky130_fd_sc_hd__nand2_1
Xs32 f3 t2 vss vss vdd vdd s32 sky130_fd_sc_hd__nand2_1
Xr32 f3 nt2 vss vss vdd vdd r32 sky130_fd_sc_hd__nand2_1
Xs3m f3 nadv vss vss vdd vdd s3m sky130_fd_sc_hd__nand2_1
Xr3m f3 adv vss vss vdd vdd r3m sky130_fd_sc_hd__nand2_1

* modulus register, loaded as win rises
Xp0 winq p0 vss vss vdd vdd pr0 npr0 sky130_fd_sc_hd__dfxbp_1
Xp1 winq p1 vss vss vdd vdd pr1 npr1 sky130_fd_sc_hd__dfxbp_1
Xp2 winq p2 vss vss vdd vdd pr2 npr2 sky130_fd_sc_hd__dfxbp_1
Xp3 winq p3 vss vss vdd vdd pr3 npr3 sky130_fd_sc_hd__dfxbp_1
Xp4 winq p4 vss vss vdd vdd pr4 npr4 sky130_fd_sc_hd__dfxbp_1

* release of the held cells
* A held cell must not see the clock edge that ends the swallow of the cell below it, so its
* release waits while that cell is in its extra state and is otherwise immediate: cell 3 as the
* register loads, cell 2 one VCO period later as div rises. A held cell 2 stands for a decision of
* the coming cycle, so cell 3 is then released with it and steps on at its next edge.
* Deactivation takes the register's value at once, so the cell drops out at its next decision.
Xe pr4 pr3 vss vss vdd vdd e sky130_fd_sc_hd__or2_1
Xad divq e vss vss vdd vdd act2d sky130_fd_sc_hd__dfxtp_1
Xna e act2d vss vss vdd vdd nact2 sky130_fd_sc_hd__nand2_1
Xrel2 e act2d sw1b vss vss vdd vdd rel2b sky130_fd_sc_hd__nand3_1
Xrel3 sw2b hold2 pr4 vss vss vdd vdd rel3b sky130_fd_sc_hd__o21ai_1

* retiming: win on the first flop, div one period later, div three periods long
Xa1 ck m0 vss vss vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
Xa2 ck a1 vss vss vdd vdd a2 sky130_fd_sc_hd__dfxtp_1
Xa3 ck a2 vss vss vdd vdd a3 sky130_fd_sc_hd__dfxtp_1
Xwd m0 a1 vss vss vdd vdd wd sky130_fd_sc_hd__or2_1
Xdd a1 a2 a3 vss vss vdd vdd dd sky130_fd_sc_hd__or3_1
Xwq ck wd vss vss vdd vdd winq sky130_fd_sc_hd__dfxtp_1
Xdq ck dd vss vss vdd vdd divq sky130_fd_sc_hd__dfxtp_1
Xwo winq vss vss vdd vdd win sky130_fd_sc_hd__buf_2
Xdo divq vss vss vdd vdd div sky130_fd_sc_hd__buf_2
.ends mmd
