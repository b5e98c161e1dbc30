spe: static phase error of detector, untrimmed pump and DAD at q = 0 on the sampling filter at 500 MHz
.param toff = 0
.param vlock = 0.9
.param tvco = 2n
.param t0 = 7n

* The loop settles where the net charge of a reference cycle into the filter is zero, so the bench
* searches the reference delay after the divider edge that gives zero charge. It does so at both
* ends and the middle of the control window, which bounds the lock point of every channel in
* whichever band it falls.

vdd vdd 0 {vdd}
vss vss 0 0

* bias block
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_vco iref_vco vdd 0

* reference and divider edges through the drivers' output resistance
* The divider, window and share follow the divider's timing at 500 MHz: win from t0 - 2.5 T to
* t0 + 2.5 T, div high until win falls, share from t0 + 3 T to t0 + 4 T.
vref refs 0 pulse(0 {vdd} {t0 + toff} 100p 100p 9.9n 20n)
vdiv divs 0 pulse(0 {vdd} {t0} 100p 100p {2.5*tvco - 100p} 20n)
rref refs ref 200
rdiv divs div 200
vwin wins 0 pulse(0 {vdd} {t0 - 2.5*tvco} 60p 60p {5*tvco - 60p} 20n)
Xwin wins vss vss vdd vdd win sky130_fd_sc_hd__buf_2
vshare shares 0 pulse(0 {vdd} {t0 + 3*tvco} 60p 60p {tvco - 60p} 20n)
rshare shares share 1k

* static controls from kit tie cells
* Detector enabled and not forced, pump trim 16, comparator offset 16, DAD codes of q = 0 at
* e = 31 (arrays 1 and 4 at 32, arrays 2 and 3 at 31), gain 16, hold released.
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

Xpfd ref div hi lo up upb dn dnb vdd vss pfd
Xcp up upb dn dnb hi lo lo lo lo pump iref_cp vdd vss cp
Xdad hi lo lo lo lo lo lo hi hi hi hi hi
+ lo hi hi hi hi hi hi lo lo lo lo lo
+ win hi lo lo lo lo pump iref_dad vdd vss dad
Xcmp pump filt share hi lo lo lo lo cmpq vdd vss trimcmp

* net charge into the filter
vq pump pumpf 0
Xlpf pumpf filt vctrl vmid share hi lo hi vdd vss lpf
Cvco vctrl vss 20f $ the oscillator's tuning gate

.ic v(pumpf)={vlock} v(filt)={vlock} v(xlpf.zero)={vlock} v(vctrl)={vlock}

.control
set num_threads=1
option klu

* per lock voltage: charge of the second cycle at two delays, then secant steps until the charge
* is below 0.3 fC (3 ps); a level that does not get there leaves the figure unprinted
* The step is held to 25 ps, because at 100 ps the cycle's charge scattered by several fC
* between runs 1 ps apart.
* Values cross plots as strings, because destroy all takes every vector made after a run.
let levels = vector(3)
let levels[0] = 0.55
let levels[1] = 0.9
let levels[2] = 1.25
let worst = 0
let settled = 0
let level = 0
while level < 3
  let vl = levels[level]
  alterparam vlock = $&vl
  if level = 0
    set tag = low
  end
  if level = 1
    set tag = mid
  end
  if level = 2
    set tag = high
  end
  let delays = vector(2)
  let charges = vector(2)
  let step = 0
  let done = 0
  while step < 6
    if step = 0
      let delay = 0
    end
    if step = 1
      let delay = -30e-12
    end
    if step > 1
      let delay = delays[1] - charges[1]*(delays[1] - delays[0])/(charges[1] - charges[0])
    end
    alterparam toff = $&delay
    reset
    tran 10p 42n 0 25p
    meas tran qcycle integ i(vq) from=21n to=41n
    set cycle = "$&qcycle"
    destroy all
    if step > 0
      let delays[0] = delays[1]
      let charges[0] = charges[1]
    end
    let delays[1] = delay
    let charges[1] = $cycle
    if step > 1
      if abs(charges[1]) < 0.3e-15
        let done = 1
        break
      end
    end
    let step = step + 1
  end
  let spe = 1e12*delays[1]
  let residue = 1e15*charges[1]
  echo "spe_ps_$tag = $&spe"
  echo "spe_residual_fc_$tag = $&residue"
  let settled = settled + done
  if abs(spe) > worst
    let worst = abs(spe)
  end
  let level = level + 1
end
if settled = 3
  echo "static_phase_error_ps = $&worst"
end
.endc
.end
