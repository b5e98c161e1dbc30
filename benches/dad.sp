DAD charge per code of every array through a 5-period window, q = 0 codes, unit matching

.param tvco = {1/617.28e6}
.param slot = {12*tvco}
.param open = {slot - 0.6n - 5*tvco}
.param warm = 6
.param cnt1 = 1 cnt2 = 0 cnt3 = 0 cnt4 = 0
.param x1 = 0 x2 = 63 x3 = 31 x4 = 0
.func bit(x, b) {floor(x/pow(2, b)) - 2*floor(x/pow(2, b + 1))}

vdd vdd 0 {vdd}
vss vss 0 0

* bias block, the oscillator output into the supply
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_cp iref_cp icp 0
viref_vco iref_vco vdd 0

* window, 5 periods ending 0.6 ns before each slot, from a kit buffer as in the divider
vwin wins 0 pulse(0 {vdd} {open} 60p 60p {5*tvco - 60p} {slot})
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* codes
* Each line changes 0.1 ns into a slot, 0.7 ns after the window closed, through the 1 kOhm of a
* small kit output. An array with cnt = 1 alternates 31 and 32 through the warm-up and then takes
* 31, 32, 30, 33 and so on out to 0 and 63, so the pump's swing grows smoothly from the
* operating point and the slow replica and dump loops follow it. Bit 5 is odd, high in odd slots,
* and bit b below it is the complement of the exclusive OR of odd and one square wave. The other
* arrays hold their code x. While one array counts, the others hold 94 units in all, so the net
* charge of a slot stays within 32 units.
vodd odd 0 pulse(0 1 {slot + 0.1n} 100p 100p {slot - 100p} {2*slot})
.func td(b) {(warm + pow(2, b + 1))*slot + 0.1n}
vsq0 sq0 0 pulse(0 1 {td(0)} 100p 100p {2*slot - 100p} {4*slot})
vsq1 sq1 0 pulse(0 1 {td(1)} 100p 100p {4*slot - 100p} {8*slot})
vsq2 sq2 0 pulse(0 1 {td(2)} 100p 100p {8*slot - 100p} {16*slot})
vsq3 sq3 0 pulse(0 1 {td(3)} 100p 100p {16*slot - 100p} {32*slot})
vsq4 sq4 0 pulse(0 1 {td(4)} 100p 100p {32*slot - 100p} {64*slot})
bc15 c1_5 0 v = {vdd}*({cnt1}*v(odd) + {bit(x1, 5)})
bc14 c1_4 0 v = {vdd}*({cnt1}*(1 - v(odd) - v(sq4) + 2*v(odd)*v(sq4)) + {bit(x1, 4)})
bc13 c1_3 0 v = {vdd}*({cnt1}*(1 - v(odd) - v(sq3) + 2*v(odd)*v(sq3)) + {bit(x1, 3)})
bc12 c1_2 0 v = {vdd}*({cnt1}*(1 - v(odd) - v(sq2) + 2*v(odd)*v(sq2)) + {bit(x1, 2)})
bc11 c1_1 0 v = {vdd}*({cnt1}*(1 - v(odd) - v(sq1) + 2*v(odd)*v(sq1)) + {bit(x1, 1)})
bc10 c1_0 0 v = {vdd}*({cnt1}*(1 - v(odd) - v(sq0) + 2*v(odd)*v(sq0)) + {bit(x1, 0)})
bc25 c2_5 0 v = {vdd}*({cnt2}*v(odd) + {bit(x2, 5)})
bc24 c2_4 0 v = {vdd}*({cnt2}*(1 - v(odd) - v(sq4) + 2*v(odd)*v(sq4)) + {bit(x2, 4)})
bc23 c2_3 0 v = {vdd}*({cnt2}*(1 - v(odd) - v(sq3) + 2*v(odd)*v(sq3)) + {bit(x2, 3)})
bc22 c2_2 0 v = {vdd}*({cnt2}*(1 - v(odd) - v(sq2) + 2*v(odd)*v(sq2)) + {bit(x2, 2)})
bc21 c2_1 0 v = {vdd}*({cnt2}*(1 - v(odd) - v(sq1) + 2*v(odd)*v(sq1)) + {bit(x2, 1)})
bc20 c2_0 0 v = {vdd}*({cnt2}*(1 - v(odd) - v(sq0) + 2*v(odd)*v(sq0)) + {bit(x2, 0)})
bc35 c3_5 0 v = {vdd}*({cnt3}*v(odd) + {bit(x3, 5)})
bc34 c3_4 0 v = {vdd}*({cnt3}*(1 - v(odd) - v(sq4) + 2*v(odd)*v(sq4)) + {bit(x3, 4)})
bc33 c3_3 0 v = {vdd}*({cnt3}*(1 - v(odd) - v(sq3) + 2*v(odd)*v(sq3)) + {bit(x3, 3)})
bc32 c3_2 0 v = {vdd}*({cnt3}*(1 - v(odd) - v(sq2) + 2*v(odd)*v(sq2)) + {bit(x3, 2)})
bc31 c3_1 0 v = {vdd}*({cnt3}*(1 - v(odd) - v(sq1) + 2*v(odd)*v(sq1)) + {bit(x3, 1)})
bc30 c3_0 0 v = {vdd}*({cnt3}*(1 - v(odd) - v(sq0) + 2*v(odd)*v(sq0)) + {bit(x3, 0)})
bc45 c4_5 0 v = {vdd}*({cnt4}*v(odd) + {bit(x4, 5)})
bc44 c4_4 0 v = {vdd}*({cnt4}*(1 - v(odd) - v(sq4) + 2*v(odd)*v(sq4)) + {bit(x4, 4)})
bc43 c4_3 0 v = {vdd}*({cnt4}*(1 - v(odd) - v(sq3) + 2*v(odd)*v(sq3)) + {bit(x4, 3)})
bc42 c4_2 0 v = {vdd}*({cnt4}*(1 - v(odd) - v(sq2) + 2*v(odd)*v(sq2)) + {bit(x4, 2)})
bc41 c4_1 0 v = {vdd}*({cnt4}*(1 - v(odd) - v(sq1) + 2*v(odd)*v(sq1)) + {bit(x4, 1)})
bc40 c4_0 0 v = {vdd}*({cnt4}*(1 - v(odd) - v(sq0) + 2*v(odd)*v(sq0)) + {bit(x4, 0)})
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
* A slot's net DAD charge is 1 + k units out of the pump in even slots and k units into it in odd
* slots, k being half the slot's index in the measured round, and the warm-up gets no extra
* width. From the middle of the window the
* pump gets up and down together for 250 ps, as after a detector reset, and one of them
* (1 + k) T/64 or k T/64 longer, so the pump node swings within the window and returns near rest
* before it closes, as in lock. The extra width is the gap between two pulse trains whose periods
* differ by T/64. The pump sits on the filter's side of the ammeter, so the figures hold the
* DAD's charge alone.
.param centre = {open + 2.5*tvco}
.param step = {tvco/64}
vbase base 0 pulse(0 1 {centre} 20p 20p 250p {slot})
vdna dna 0 pulse(0 1 {centre + warm*slot + 250p} 20p 20p 1.5n {2*slot})
vdnb dnb0 0 pulse(0 1 {centre + warm*slot + 250p + step} 20p 20p 1.5n {2*slot + step})
vupa upa 0 pulse(0 1 {centre + (warm + 3)*slot + 250p} 20p 20p 1.5n {2*slot})
vupb upb0 0 pulse(0 1 {centre + (warm + 3)*slot + 250p + step} 20p 20p 1.5n {2*slot + step})
bdn dns 0 v = {vdd}*(v(base) + v(dna)*(1 - v(dnb0)))
bup ups 0 v = {vdd}*(v(base) + v(upa)*(1 - v(upb0)))
bdnb dnbs 0 v = {vdd} - v(dns)
bupb upbs 0 v = {vdd} - v(ups)
rdn dns dn 200
rdnb dnbs dnb 200
rup ups up 200
rupb upbs upb 200
Xcp up upb dn dnb tiehi tielo tielo tielo tielo pumpf icp vdd vss cp

* sampling filter, held at vmid
* With hold on and share_en high, each share returns the sampling capacitor to filt, which R1
* ties to the held zero node, so the pump starts every window near vmid.
vamm pump pumpf 0
Xlpf pumpf filt vctrl vmid share tiehi tiehi tielo vdd vss lpf
vshare shares 0 pulse(0 {vdd} {open + 5.5*tvco} 60p 60p {tvco - 60p} {slot})
rshare shares share 1k
.ic v(pumpf)={vdd/2}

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

* unit currents
op
let units = vector(24)
let k = 0
while k < 24
  let units[k] = i(va{$&k})
  let k = k + 1
end
let sigma = 100*stddev(units)/mean(units)
echo "unit_sigma_pct = $&sigma"
let mean_na = 1e9*mean(units)
echo "unit_current_na = $&mean_na"
destroy all

* each array takes its 64 codes while the others hold 94 units
tran 20p 1364n 0 400p
wrdata dad_count1.txt i(vamm) v(pump) i(viref_cp)
destroy all
alterparam cnt1 = 0
alterparam cnt2 = 1
alterparam x1 = 63
alterparam x2 = 0
reset
tran 20p 1364n 0 400p
wrdata dad_count2.txt i(vamm) v(pump) i(viref_cp)
destroy all
alterparam cnt2 = 0
alterparam cnt3 = 1
alterparam x2 = 31
alterparam x3 = 0
reset
tran 20p 1364n 0 400p
wrdata dad_count3.txt i(vamm) v(pump) i(viref_cp)
destroy all
alterparam cnt3 = 0
alterparam cnt4 = 1
reset
tran 20p 1364n 0 400p
wrdata dad_count4.txt i(vamm) v(pump) i(viref_cp)
destroy all
alterparam cnt4 = 0

* q = 0 codes, arrays 1 and 4 at 63 - x and arrays 2 and 3 at x, fourth slot measured
foreach x 0 21 42 63
  let y = 63 - $x
  alterparam x1 = $&y
  alterparam x2 = $x
  alterparam x3 = $x
  alterparam x4 = $&y
  reset
  tran 20p 80n 0 400p
  wrdata dad_q0_{$x}.txt i(vamm) v(pump) i(viref_cp)
  destroy all
end
.endc
.end
