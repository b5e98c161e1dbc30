spe: static phase error of detector, untrimmed pump and DAD at q = 0 on the sampling filter at 500 MHz
.param vlock = 0.9
.param tvco = 2n
.param t0 = 7n

* The loop settles where the net charge of a reference cycle into the filter is zero. At both
* ends and the middle of the control window the bench finds the reference delay after the
* divider edge that gives zero charge in the second cycle, which bounds the lock point of every
* channel in whichever band it falls.

vdd vdd 0 {vdd}
vss vss 0 0

* bias block
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_vco iref_vco vdd 0

* reference and divider edges through the drivers' output resistance
* The divider, window and share follow the divider's timing at 500 MHz: win from t0 - 2.5 T to
* t0 + 2.5 T, div high until win falls, share from t0 + 3 T to t0 + 4 T.
vref refs 0 pulse(0 {vdd} {t0} 100p 100p 9.9n 20n)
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
Cvco vctrl vss 80f $ the oscillator's tuning gate, 60 to 100 fF

* charge meter, 1 mV per fC
* Integrating i(vq) with meas after the run misses what the backward-Euler steps after each
* source corner do, by up to 2.5 fC a cycle. A capacitor fed with the ammeter's current is
* integrated by the same rule as the circuit's own charges, so its voltage is the exact charge.
Fq 0 qsense vq 1
Cq qsense 0 1p
Rq qsense 0 1T

.ic v(pumpf)={vlock} v(filt)={vlock} v(xlpf.zero)={vlock} v(vctrl)={vlock} v(qsense)=0

.control
set num_threads=1

* per lock voltage: two runs whose cycles both sit at one delay, zero delay and then the delay
* that a 70 uA slope predicts, a third at the zero of their line where the second ended over 1 fC
* off, and the zero of the line through the last two runs' second cycles
* Both cycles of a run share the delay, because a cycle's charge moves by about a fifth of the
* previous cycle's charge, the other way. The slope guess is kept at the low end of the 60 to
* 120 uA seen, so the second run usually passes the zero and the line interpolates. The runs
* stay at least 20 ps apart. The slope must lie within 40 to 150 uA and the last run must end
* within 5 fC of zero, or the level leaves the figure unprinted.
* Values cross plots as strings, because destroy all takes every vector made after a run.
let levels = vector(3)
let levels[0] = 0.55
let levels[1] = 0.9
let levels[2] = 1.25
let edge = @vref[pulse]
let worst = 0
let valid = 0
let level = 0
while level < 3
  let vl = levels[level]
  alterparam vlock = $&vl
  reset
  * Edges need reltol 1e-4: at the default 1e-3 a cycle's charge came out 0.9 fC high even
  * with 25 ps steps, while 1e-4 at 200 ps agrees with 10 ps steps within 0.05 fC. Reset drops
  * every option, so each level sets them again. The operating point goes straight to gmin
  * stepping, because the plain Newton start never converges here.
  option klu
  option reltol=1e-4
  option noopiter
  if level = 0
    set tag = low
  end
  if level = 1
    set tag = mid
  end
  if level = 2
    set tag = high
  end
  let charge1 = 1e99
  let charge2 = 1e99
  unset text1
  unset text2

  * first run at zero delay
  tran 10p 41.5n 0 200p
  meas tran qstart find v(qsense) at=21n
  meas tran qend find v(qsense) at=41n
  let first = 1e3*(qend - qstart)
  set text1 = "$&first"
  destroy all
  let charge1 = $text1

  * second run at the predicted delay
  let delay2 = charge1*1e-15/70e-6
  if abs(delay2) < 20e-12
    let delay2 = 20e-12
    if charge1 < 0
      let delay2 = -20e-12
    end
  end
  let wave = edge
  let wave[2] = edge[2] + delay2
  alter @vref[pulse] = [ $&wave ]
  tran 10p 41.5n 0 200p
  meas tran qstart find v(qsense) at=21n
  meas tran qend find v(qsense) at=41n
  let second = 1e3*(qend - qstart)
  set text2 = "$&second"
  destroy all
  let charge2 = $text2

  * line through both runs
  if abs(charge1) < 1e90
    if abs(charge2) < 1e90
      let slope = (charge1 - charge2)*1e-15/delay2
      let delay = delay2
      let residual = charge2

      * third run at the zero of that line, where the second ended over 1 fC off
      * At 1.25 V the slope guess can miss by 5 fC or more, and there the line through two runs
      * far apart bends, so one secant step from the second run is taken.
      if abs(charge2) > 1
        if slope > 0
          let delay3 = delay2 + charge2*1e-15/slope
          let wave[2] = edge[2] + delay3
          alter @vref[pulse] = [ $&wave ]
          tran 10p 41.5n 0 200p
          meas tran qstart find v(qsense) at=21n
          meas tran qend find v(qsense) at=41n
          let third = 1e3*(qend - qstart)
          set text3 = "$&third"
          destroy all
          let charge3 = $text3
          if abs(delay3 - delay2) > 1e-12
            let slope = (charge2 - charge3)*1e-15/(delay3 - delay2)
          end
          let delay = delay3
          let residual = charge3
        end
      end

      let slope_ua = 1e6*slope
      let spe = 1e12*(delay + residual*1e-15/slope)
      echo "spe_slope_ua_$tag = $&slope_ua"
      echo "spe_residual_fc_$tag = $&residual"
      if abs(residual) < 5
        if slope >= 40e-6
          if slope <= 150e-6
            echo "spe_ps_$tag = $&spe"
            let valid = valid + 1
            if abs(spe) > worst
              let worst = abs(spe)
            end
          end
        end
      end
    end
  end
  let level = level + 1
end
if valid = 3
  echo "static_phase_error_ps = $&worst"
end
.endc
.end
