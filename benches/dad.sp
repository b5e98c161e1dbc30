DAD switching charge of every array through a 5-period window, q = 0 codes, unit matching

.param tvco = {1/617.28e6}
.param slot = {12*tvco}
.param open = {slot - 0.6n - 5*tvco}
.func bit(x, w) {floor((x + 0.5)/w) - 2*floor((x + 0.5)/(2*w))}
.func at(k) {k*slot + 0.1n}

vdd vdd 0 {vdd}
vss vss 0 0

* bias block, the oscillator output into the supply
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_cp iref_cp icp 0
viref_vco iref_vco vdd 0

* window, 5 periods ending 0.6 ns before each slot, from a kit buffer as in the divider
vwin wins 0 pulse(0 {vdd} {open} 60p 60p {5*tvco - 60p} {slot})
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* codes, one set a slot
* Each set steps 0.1 ns into its slot and each bit reaches the array through the 1 kOhm of a small
* kit output. Slots 0 to 3 hold the q = 0 sets of x = 0, 21, 42 and 63. In slots 5, 7, 9 and 11
* arrays 1 and 4 and then 2 and 3 exchange 63 and 0 at a net charge of zero. The slots before them
* hold the middle set (32, 31, 31, 32), because a window's charge depends on the codes of the
* window before it. Slots 12 and 13 take array 1 from 0 to 63.
vcode1 code1 0 pwl(0 63 {at(1)} 63 {at(1) + 1p} 42 {at(2)} 42 {at(2) + 1p} 21 {at(3)} 21 {at(3) + 1p} 0 {at(4)} 0 {at(4) + 1p} 32 {at(5)} 32 {at(5) + 1p} 63 {at(6)} 63 {at(6) + 1p} 32 {at(7)} 32 {at(7) + 1p} 0 {at(8)} 0 {at(8) + 1p} 32 {at(9)} 32 {at(9) + 1p} 31 {at(10)} 31 {at(10) + 1p} 32 {at(11)} 32 {at(11) + 1p} 31 {at(12)} 31 {at(12) + 1p} 0 {at(13)} 0 {at(13) + 1p} 63)
vcode2 code2 0 pwl(0 0 {at(1)} 0 {at(1) + 1p} 21 {at(2)} 21 {at(2) + 1p} 42 {at(3)} 42 {at(3) + 1p} 63 {at(4)} 63 {at(4) + 1p} 31 {at(9)} 31 {at(9) + 1p} 63 {at(10)} 63 {at(10) + 1p} 31 {at(11)} 31 {at(11) + 1p} 0 {at(12)} 0 {at(12) + 1p} 31)
vcode3 code3 0 pwl(0 0 {at(1)} 0 {at(1) + 1p} 21 {at(2)} 21 {at(2) + 1p} 42 {at(3)} 42 {at(3) + 1p} 63 {at(4)} 63 {at(4) + 1p} 31 {at(5)} 31 {at(5) + 1p} 32 {at(6)} 32 {at(6) + 1p} 31 {at(7)} 31 {at(7) + 1p} 32 {at(8)} 32 {at(8) + 1p} 31 {at(9)} 31 {at(9) + 1p} 0 {at(10)} 0 {at(10) + 1p} 31 {at(11)} 31 {at(11) + 1p} 63 {at(12)} 63 {at(12) + 1p} 32)
vcode4 code4 0 pwl(0 63 {at(1)} 63 {at(1) + 1p} 42 {at(2)} 42 {at(2) + 1p} 21 {at(3)} 21 {at(3) + 1p} 0 {at(4)} 0 {at(4) + 1p} 32 {at(5)} 32 {at(5) + 1p} 0 {at(6)} 0 {at(6) + 1p} 32 {at(7)} 32 {at(7) + 1p} 63 {at(8)} 63 {at(8) + 1p} 32 {at(12)} 32 {at(12) + 1p} 31)
bc15 c1_5 0 v = {vdd}*bit(v(code1), 32)
bc14 c1_4 0 v = {vdd}*bit(v(code1), 16)
bc13 c1_3 0 v = {vdd}*bit(v(code1), 8)
bc12 c1_2 0 v = {vdd}*bit(v(code1), 4)
bc11 c1_1 0 v = {vdd}*bit(v(code1), 2)
bc10 c1_0 0 v = {vdd}*bit(v(code1), 1)
bc25 c2_5 0 v = {vdd}*bit(v(code2), 32)
bc24 c2_4 0 v = {vdd}*bit(v(code2), 16)
bc23 c2_3 0 v = {vdd}*bit(v(code2), 8)
bc22 c2_2 0 v = {vdd}*bit(v(code2), 4)
bc21 c2_1 0 v = {vdd}*bit(v(code2), 2)
bc20 c2_0 0 v = {vdd}*bit(v(code2), 1)
bc35 c3_5 0 v = {vdd}*bit(v(code3), 32)
bc34 c3_4 0 v = {vdd}*bit(v(code3), 16)
bc33 c3_3 0 v = {vdd}*bit(v(code3), 8)
bc32 c3_2 0 v = {vdd}*bit(v(code3), 4)
bc31 c3_1 0 v = {vdd}*bit(v(code3), 2)
bc30 c3_0 0 v = {vdd}*bit(v(code3), 1)
bc45 c4_5 0 v = {vdd}*bit(v(code4), 32)
bc44 c4_4 0 v = {vdd}*bit(v(code4), 16)
bc43 c4_3 0 v = {vdd}*bit(v(code4), 8)
bc42 c4_2 0 v = {vdd}*bit(v(code4), 4)
bc41 c4_1 0 v = {vdd}*bit(v(code4), 2)
bc40 c4_0 0 v = {vdd}*bit(v(code4), 1)
rc15 c1_5 d1_5 1k
rc14 c1_4 d1_4 1k
rc13 c1_3 d1_3 1k
rc12 c1_2 d1_2 1k
rc11 c1_1 d1_1 1k
rc10 c1_0 d1_0 1k
rc25 c2_5 d2_5 1k
rc24 c2_4 d2_4 1k
rc23 c2_3 d2_3 1k
rc22 c2_2 d2_2 1k
rc21 c2_1 d2_1 1k
rc20 c2_0 d2_0 1k
rc35 c3_5 d3_5 1k
rc34 c3_4 d3_4 1k
rc33 c3_3 d3_3 1k
rc32 c3_2 d3_2 1k
rc31 c3_1 d3_1 1k
rc30 c3_0 d3_0 1k
rc45 c4_5 d4_5 1k
rc44 c4_4 d4_4 1k
rc43 c4_3 d4_3 1k
rc42 c4_2 d4_2 1k
rc41 c4_1 d4_1 1k
rc40 c4_0 d4_0 1k

* gain code 16, kit tie cells
Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1

XDUT d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ win tiehi tielo tielo tielo tielo pump iref_dad vdd vss dad

* charge pump cancelling each slot's net charge, as the detector does in lock
* Up and down come together for 250 ps from the middle of every window, as after a detector
* reset. In slot 12 the DAD gives 32 units net and down stays on 32 T/64 longer, and in slot 13 it
* takes 31 units and up stays on 31 T/64 longer. The other slots carry no net charge. The pump
* sits on the filter's side of the ammeter, so the figures hold the DAD's charge alone.
.param centre = {open + 2.5*tvco}
.param step = {tvco/64}
vbase base 0 pulse(0 1 {centre} 20p 20p 250p {slot})
vdnx dnx 0 pwl(0 0 {centre + 12*slot + 240p} 0 {centre + 12*slot + 260p} 1 {centre + 12*slot + 260p + 32*step} 1 {centre + 12*slot + 280p + 32*step} 0)
vupx upx 0 pwl(0 0 {centre + 13*slot + 240p} 0 {centre + 13*slot + 260p} 1 {centre + 13*slot + 260p + 31*step} 1 {centre + 13*slot + 280p + 31*step} 0)
bdn dns 0 v = {vdd}*max(v(base), v(dnx))
bup ups 0 v = {vdd}*max(v(base), v(upx))
bdnb dnbs 0 v = {vdd} - v(dns)
bupb upbs 0 v = {vdd} - v(ups)
rdn dns dn 200
rdnb dnbs dnb 200
rup ups up 200
rupb upbs upb 200
Xcp up upb dn dnb tiehi tielo tielo tielo tielo pumpf icp vdd vss cp

* sampling filter, held at vmid
* With hold on and share_en high, each share returns the sampling capacitor to filt, which R1
* ties to the held zero node, so the pump starts every window near vmid. Share is also high for
* the first 0.2 ns, so the operating point starts the pump at vmid.
vamm pump pumpf 0
Xlpf pumpf filt vctrl vmid share tiehi tiehi tielo vdd vss lpf
vsharepulse sharepulse 0 pulse(0 {vdd} {open + 5.5*tvco} 60p 60p {tvco - 60p} {slot})
vshareinit shareinit 0 pwl(0 {vdd} 0.2n {vdd} 0.26n 0)
bshare shares 0 v = max(v(sharepulse), v(shareinit))
rshare shares share 1k

* unit matching, 24 copies of the unit at 0.3125 uA
* An ideal source sets the operating point here, because the figure is a spread of currents.
iunit vdd ngate 2.5u
XUd ngate ngate vss dad_unit mult=8
vunit vunit 0 0.9
XU0 u0 ngate vss dad_unit
XU1 u1 ngate vss dad_unit
XU2 u2 ngate vss dad_unit
XU3 u3 ngate vss dad_unit
XU4 u4 ngate vss dad_unit
XU5 u5 ngate vss dad_unit
XU6 u6 ngate vss dad_unit
XU7 u7 ngate vss dad_unit
XU8 u8 ngate vss dad_unit
XU9 u9 ngate vss dad_unit
XU10 u10 ngate vss dad_unit
XU11 u11 ngate vss dad_unit
XU12 u12 ngate vss dad_unit
XU13 u13 ngate vss dad_unit
XU14 u14 ngate vss dad_unit
XU15 u15 ngate vss dad_unit
XU16 u16 ngate vss dad_unit
XU17 u17 ngate vss dad_unit
XU18 u18 ngate vss dad_unit
XU19 u19 ngate vss dad_unit
XU20 u20 ngate vss dad_unit
XU21 u21 ngate vss dad_unit
XU22 u22 ngate vss dad_unit
XU23 u23 ngate vss dad_unit
va0 vunit u0 0
va1 vunit u1 0
va2 vunit u2 0
va3 vunit u3 0
va4 vunit u4 0
va5 vunit u5 0
va6 vunit u6 0
va7 vunit u7 0
va8 vunit u8 0
va9 vunit u9 0
va10 vunit u10 0
va11 vunit u11 0
va12 vunit u12 0
va13 vunit u13 0
va14 vunit u14 0
va15 vunit u15 0
va16 vunit u16 0
va17 vunit u17 0
va18 vunit u18 0
va19 vunit u19 0
va20 vunit u20 0
va21 vunit u21 0
va22 vunit u22 0
va23 vunit u23 0

.control
set num_threads=1
option klu
option noopiter

* one window a slot
tran 20p 274n 0 400p
wrdata dad_windows.txt i(vamm) v(pump) i(viref_cp)

* unit currents at the operating point the transient starts from
let units = vector(24)
let k = 0
while k < 24
  let units[k] = i(va{$&k})[0]
  let k = k + 1
end
let sigma = 100*stddev(units)/mean(units)
echo "unit_sigma_pct = $&sigma"
let mean_na = 1e9*mean(units)
echo "unit_current_na = $&mean_na"
.endc
.end
