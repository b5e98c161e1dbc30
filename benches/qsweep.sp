qsweep: net charge of one cycle on the sampling capacitor against q, detector, pump and DAD at 617.28 MHz
.param tvco = {1/617.28e6}
.param t0 = 7n

* The divider edge is early by q periods, so the reference edge comes q T after it, and the DAD
* carries the codes that the logic gives for that q. Each q is one reference cycle from rest.
* The codes and the reference edge are altered between runs rather than reparsed, which would
* cost 13 s a run.

vdd vdd 0 {vdd}
vss vss 0 0

* bias block
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_vco iref_vco vdd 0

* reference and divider through the drivers' output resistance
* win from t0 - 2.5 T to t0 + 2.5 T, div high until win falls.
vref refs 0 pwl(0 0 {t0} 0 {t0 + 100p} {vdd})
vdiv divs 0 pwl(0 0 {t0} 0 {t0 + 100p} {vdd} {t0 + 2.5*tvco} {vdd} {t0 + 2.5*tvco + 100p} 0)
rref refs ref 200
rdiv divs div 200
vwin wins 0 pwl(0 0 {t0 - 2.5*tvco} 0 {t0 - 2.5*tvco + 60p} {vdd} {t0 + 2.5*tvco} {vdd} {t0 + 2.5*tvco + 60p} 0)
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* detector enable and the sampling switch
* share and share_en reset the pump node to vmid through the filter until 1.5 ns, then stay open.
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
Xen ens vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vshare shares 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
Xshare shares vss vss vdd vdd share sky130_fd_sc_hd__buf_2
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* DAD codes, set by the control block
* The codes are static through a case, so each bit comes through 1 kOhm instead of a kit buffer.
* On four cases at ff the charges moved by at most 0.03 fC, and the deck lost a fifth of its devices.
vd15 s15 0 0
vd14 s14 0 0
vd13 s13 0 0
vd12 s12 0 0
vd11 s11 0 0
vd10 s10 0 0
vd25 s25 0 0
vd24 s24 0 0
vd23 s23 0 0
vd22 s22 0 0
vd21 s21 0 0
vd20 s20 0 0
vd35 s35 0 0
vd34 s34 0 0
vd33 s33 0 0
vd32 s32 0 0
vd31 s31 0 0
vd30 s30 0 0
vd45 s45 0 0
vd44 s44 0 0
vd43 s43 0 0
vd42 s42 0 0
vd41 s41 0 0
vd40 s40 0 0
RB15 s15 d15 1k
RB14 s14 d14 1k
RB13 s13 d13 1k
RB12 s12 d12 1k
RB11 s11 d11 1k
RB10 s10 d10 1k
RB25 s25 d25 1k
RB24 s24 d24 1k
RB23 s23 d23 1k
RB22 s22 d22 1k
RB21 s21 d21 1k
RB20 s20 d20 1k
RB35 s35 d35 1k
RB34 s34 d34 1k
RB33 s33 d33 1k
RB32 s32 d32 1k
RB31 s31 d31 1k
RB30 s30 d30 1k
RB45 s45 d45 1k
RB44 s44 d44 1k
RB43 s43 d43 1k
RB42 s42 d42 1k
RB41 s41 d41 1k
RB40 s40 d40 1k

* detector, pump at code 16, DAD at gain 16
Xpfd ref div en lo up upb dn dnb vdd vss pfd
Xcp up upb dn dnb hi lo lo lo lo pump iref_cp vdd vss cp
Xdad d15 d14 d13 d12 d11 d10 d25 d24 d23 d22 d21 d20
+ d35 d34 d33 d32 d31 d30 d45 d44 d43 d42 d41 d40
+ win hi lo lo lo lo pump iref_dad vdd vss dad
Xcmp pump filt share hi lo lo lo lo cmpq vdd vss trimcmp

* net charge onto the pump node, and a calibration charge for its capacitance
Xlpf pump filt vctrl vmid share share hi lo vdd vss lpf
ical 0 pump pwl(0 0 1n 0)
Cvco vctrl vss 80f $ the oscillator's tuning gate, 60 to 100 fF

.control
set num_threads=1
option klu
let supply = @vdd[dc]
let tvco = 1/617.28e6
let t0 = 7e-9

* Each run gives the step of v(pump) from before the window to 9 ns after the divider edge, and
* the step times the capacitance at pump is the net charge. An integral of the current into Cs
* moved by up to 0.35 fC between a 20 and a 10 ps time step, where the voltage step moved by 0.1 fC.
* A charge tolerance of 0.03 fC, 1/300 of the default, keeps the steps short across every edge
* and lets them grow to 200 ps while the pump node floats. With the default, a 40 ps limit moved
* the charges by up to 1.2 fC, and 0.1 fC still left them up to 0.29 fC off at ss.
option chgtol=3e-17

* capacitance at pump from 49 fC injected with the detector off and the window closed
alter @ven[pwl] = [ 0 0 1n 0 ]
alter @vwin[pwl] = [ 0 0 1n 0 ]
alter @ical[pwl] = [ 0 0 3n 0 3.1n 10u 7.9n 10u 8n 0 ]
tran 20p 16n 0 200p
meas tran before find v(pump) at=2.5n
meas tran after find v(pump) at=16n
let cpump = 49e-15/(after - before)
set cpump = "$&cpump"
echo "qsweep_cpump $cpump"
destroy all
alter @ical[pwl] = [ 0 0 1n 0 ]
alter @ven[pwl] = [ 0 0 1n 0 1.1n $&supply ]
let opens = t0 - 2.5*tvco
let opened = opens + 60e-12
let closes = t0 + 2.5*tvco
let closed = closes + 60e-12
alter @vwin[pwl] = [ 0 0 $&opens 0 $&opened $&supply $&closes $&supply $&closed 0 ]

* q from -126/64 to 126/64 in 17 steps, codes as the logic gives them, then the detector alone at
* q = -1 and +1 with the window closed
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

let codes = vector(4)
let index = 0
while index < 19
  if index < 17
    let sum = sums[index]
    let level = floor(31.5 + sum/4 + 0.5)
    let qvalue = sum/64
  else
    let qvalue = 2*(index - 17) - 1
    let level = 32
    let sum = 0
  end
  let codes[0] = 63 - level
  let codes[1] = level - sum/2
  let codes[2] = level - sum/2
  let codes[3] = 63 - level
  if index = 17
    alter @vwin[pwl] = [ 0 0 1n 0 ]
  end

  * code bits, then the reference edge q periods after the divider's
  let array = 1
  while array < 5
    let code = codes[array - 1]
    let bit = 5
    let weight = 32
    while bit >= 0
      let bitlevel = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
      set source = "vd$&array$&bit"
      alter $source dc = $&bitlevel
      let weight = weight/2
      let bit = bit - 1
    end
    let array = array + 1
  end
  let edge = t0 + qvalue*tvco
  let top = edge + 100e-12
  alter @vref[pwl] = [ 0 0 $&edge 0 $&top $&supply ]

  tran 20p 16n 0 200p
  meas tran before find v(pump) at=2.5n
  meas tran after find v(pump) at=16n
  let charge = $cpump*(after - before)
  set qvalue = "$&qvalue"
  if index < 17
    echo "qsweep_point $qvalue $&charge"
  else
    echo "qsweep_detector $qvalue $&charge"
  end
  destroy all
  let index = index + 1
end
.endc
.end
