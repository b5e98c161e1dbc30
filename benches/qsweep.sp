qsweep: net charge of one cycle on the sampling capacitor against q, detector, pump and DAD at 617.28 MHz
.param tvco = {1/617.28e6}
.param t0 = 10n
.param q = 0
.param c1 = 31 c2 = 32 c3 = 32 c4 = 31
.param winon = 1

* The divider edge is early by q periods, so the reference edge comes q T after it, and the DAD
* carries the codes that the logic gives for that q. Each q is one reference cycle from rest.

vdd vdd 0 {vdd}
vss vss 0 0

* bias block
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_vco iref_vco vdd 0

* reference and divider through the drivers' output resistance
* win from t0 - 2.5 T to t0 + 2.5 T, div high until win falls.
vref refs 0 pwl(0 0 {t0 + q*tvco} 0 {t0 + q*tvco + 100p} {vdd})
vdiv divs 0 pwl(0 0 {t0} 0 {t0 + 100p} {vdd} {t0 + 2.5*tvco} {vdd} {t0 + 2.5*tvco + 100p} 0)
rref refs ref 200
rdiv divs div 200
vwin wins 0 pwl(0 0 {t0 - 2.5*tvco} 0 {t0 - 2.5*tvco + 60p} {vdd*winon} {t0 + 2.5*tvco} {vdd*winon} {t0 + 2.5*tvco + 60p} 0)
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* detector enable and the sampling switch
* share and share_en reset the pump node to vmid through the filter until 3 ns, then stay open.
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
Xen ens vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vshare shares 0 pwl(0 {vdd} 3n {vdd} 3.06n 0)
Xshare shares vss vss vdd vdd share sky130_fd_sc_hd__buf_2
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* DAD codes, one kit buffer a bit
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vd15 s15 0 {vdd*bit(c1,32)}
vd14 s14 0 {vdd*bit(c1,16)}
vd13 s13 0 {vdd*bit(c1,8)}
vd12 s12 0 {vdd*bit(c1,4)}
vd11 s11 0 {vdd*bit(c1,2)}
vd10 s10 0 {vdd*bit(c1,1)}
vd25 s25 0 {vdd*bit(c2,32)}
vd24 s24 0 {vdd*bit(c2,16)}
vd23 s23 0 {vdd*bit(c2,8)}
vd22 s22 0 {vdd*bit(c2,4)}
vd21 s21 0 {vdd*bit(c2,2)}
vd20 s20 0 {vdd*bit(c2,1)}
vd35 s35 0 {vdd*bit(c3,32)}
vd34 s34 0 {vdd*bit(c3,16)}
vd33 s33 0 {vdd*bit(c3,8)}
vd32 s32 0 {vdd*bit(c3,4)}
vd31 s31 0 {vdd*bit(c3,2)}
vd30 s30 0 {vdd*bit(c3,1)}
vd45 s45 0 {vdd*bit(c4,32)}
vd44 s44 0 {vdd*bit(c4,16)}
vd43 s43 0 {vdd*bit(c4,8)}
vd42 s42 0 {vdd*bit(c4,4)}
vd41 s41 0 {vdd*bit(c4,2)}
vd40 s40 0 {vdd*bit(c4,1)}
XB15 s15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2
XB14 s14 vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
XB13 s13 vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
XB12 s12 vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
XB11 s11 vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
XB10 s10 vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
XB25 s25 vss vss vdd vdd d25 sky130_fd_sc_hd__buf_2
XB24 s24 vss vss vdd vdd d24 sky130_fd_sc_hd__buf_2
XB23 s23 vss vss vdd vdd d23 sky130_fd_sc_hd__buf_2
XB22 s22 vss vss vdd vdd d22 sky130_fd_sc_hd__buf_2
XB21 s21 vss vss vdd vdd d21 sky130_fd_sc_hd__buf_2
XB20 s20 vss vss vdd vdd d20 sky130_fd_sc_hd__buf_2
XB35 s35 vss vss vdd vdd d35 sky130_fd_sc_hd__buf_2
XB34 s34 vss vss vdd vdd d34 sky130_fd_sc_hd__buf_2
XB33 s33 vss vss vdd vdd d33 sky130_fd_sc_hd__buf_2
XB32 s32 vss vss vdd vdd d32 sky130_fd_sc_hd__buf_2
XB31 s31 vss vss vdd vdd d31 sky130_fd_sc_hd__buf_2
XB30 s30 vss vss vdd vdd d30 sky130_fd_sc_hd__buf_2
XB45 s45 vss vss vdd vdd d45 sky130_fd_sc_hd__buf_2
XB44 s44 vss vss vdd vdd d44 sky130_fd_sc_hd__buf_2
XB43 s43 vss vss vdd vdd d43 sky130_fd_sc_hd__buf_2
XB42 s42 vss vss vdd vdd d42 sky130_fd_sc_hd__buf_2
XB41 s41 vss vss vdd vdd d41 sky130_fd_sc_hd__buf_2
XB40 s40 vss vss vdd vdd d40 sky130_fd_sc_hd__buf_2

* detector, pump at code 16, DAD at gain 16
Xpfd ref div en lo up upb dn dnb vdd vss pfd
Xcp up upb dn dnb hi lo lo lo lo pump iref_cp vdd vss cp
Xdad d15 d14 d13 d12 d11 d10 d25 d24 d23 d22 d21 d20
+ d35 d34 d33 d32 d31 d30 d45 d44 d43 d42 d41 d40
+ win hi lo lo lo lo pump iref_dad vdd vss dad
Xcmp pump filt share hi lo lo lo lo cmpq vdd vss trimcmp

* net charge onto Cs
vq pump pumpf 0
Xlpf pumpf filt vctrl vmid share share hi lo vdd vss lpf
Cvco vctrl vss 20f $ the oscillator's tuning gate

.control
set num_threads=1
option klu

* q from -126/64 to 126/64 in 17 steps, codes as the logic gives them
* With x[n] = x[n-2] = a and x[n-1] = m the DAD sources 2 (a - m) LSB. Array 1 takes 63 - x[n],
* arrays 2 and 3 take x[n-1], array 4 takes 63 - x[n-2], as in the cycle without the pair swap.
let sums = vector(17)
let sums[0] = -126
let index = 1
while index < 16
  let sums[index] = 16*(index - 8)
  let index = index + 1
end
let sums[16] = 126

let index = 0
while index < 19
  if index < 17
    let sum = sums[index]
    let level = floor(31.5 + sum/4 + 0.5)
    let middle = level - sum/2
    let first = 63 - level
    let qvalue = sum/64
    set window = 1
  else
    let qvalue = 2*(index - 17) - 1
    let level = 32
    let middle = 32
    let first = 31
    set window = 0
  end
  set qvalue = "$&qvalue"
  set first = "$&first"
  set middle = "$&middle"
  alterparam q = $qvalue
  alterparam c1 = $first
  alterparam c2 = $middle
  alterparam c3 = $middle
  alterparam c4 = $first
  alterparam winon = $window
  reset
  tran 20p 22n
  meas tran charge integ i(vq) from=4n to=21n
  set charge = "$&charge"
  destroy all
  if index < 17
    echo "qsweep_point $qvalue $charge"
  else
    echo "qsweep_detector $qvalue $charge"
  end
  let index = index + 1
end
.endc
.end
