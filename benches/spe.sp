spe: static phase error of detector, pump, idle DAD and filter
.param toff=0

* The loop settles where the net charge per reference cycle into the filter is zero, whatever the
* oscillator's gain, so the bench searches the divider delay that gives zero charge.

vdd vdd 0 {vdd}
vss vss 0 0

* reference and divider edges through the drivers' output resistance
vref refs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv divs 0 pulse(0 {vdd} {2n+toff} 100p 100p 9.9n 20n)
rref refs ref 200
rdiv divs div 200

* detector, pump, idle DAD and filter, hold released
Xpfd ref div up upb dn dnb vdd vss pfd
Xcp up upb dn dnb pump iref_cp vdd vss cp
icp iref_cp vss 10u
Xdad vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd vss vss vss vss pump iref_dad vdd vss dad
idad iref_dad vss 10u
* ammeter of the net charge into the filter
vq pump pumpf 0
Xlpf pumpf vctrl vmid hold holdb vss lpf
vhold hold 0 0
vholdb holdb 0 {vdd}
vmid vmids 0 0.9
rmid vmids vmid 1k
Cvco vctrl vss 0.1p $ stands for the oscillator's input

.ic v(pump)=0.9 v(pumpf)=0.9 v(xlpf.zero)=0.9 v(vctrl)=0.9

.control
set noaskquit

* charge of the second cycle at two delays, then a secant step to zero charge
let delays = vector(3)
let charges = vector(3)
let step = 0
while step < 3
  if step = 0
    let delay = 0
  end
  if step = 1
    let delay = 50e-12
  end
  if step > 1
    let delay = delays[step-1] - charges[step-1]*(delays[step-1]-delays[step-2])/(charges[step-1]-charges[step-2])
  end
  set delay = "$&delay"
  alterparam toff = $delay
  reset
  tran 5p 42n
  meas tran charge integ i(vq) from=20n to=40n
  set charge = "$&charge"
  destroy all
  let delays[step] = $delay
  let charges[step] = $charge
  let step = step + 1
end

let spe = 1e12*abs(delays[2])
let residue = 1e15*charges[2]
let slope = (charges[1]-charges[0])/(delays[1]-delays[0])
echo "static_phase_error_ps = $&spe"
echo "spe_residual_charge_fc = $&residue"
let point = 1e15*charges[0]
echo "spe_charge_aligned_fc = $&point"
let point = 1e6*slope
echo "spe_slope_ua = $&point"
.endc
.end
