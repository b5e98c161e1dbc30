outbuf duty cycle and power, driven by the ring into 50 fF

Vsup vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}

* band bits through kit buffers, as from the logic
Vb2 b2in 0 {vdd}
Vb1 b1in 0 0
Vb0 b0in 0 0
Xbuf2 b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf1 b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf0 b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* control voltage through the filter's last section
Vctl vsrc 0 0.9
Rfilter vsrc vctrl 8.6k $ R3
Cfilter vctrl 0 0.6p $ C3 less the ring's own input

* bias block, its other lines into diodes like the pump's and the DAD's
Xbias iref_cp iref_dad iref vmidbias vdd 0 bias
XDcp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

Xvco vctrl b2 b1 b0 outp outn iref vdd 0 vco
.ic v(outp)=0 v(outn)=1

* Divider input as an estimate. The whole divider made each search step about 15 times slower.
Cdivp outp 0 10f $ divider clk input (front-end pair gates), estimate
Cdivn outn 0 10f $ divider clkb input (front-end pair gates), estimate

Xdut outp outn out vddbuf 0 outbuf
Cload out 0 50f $ converter sampler

.control
set num_threads=1
option method=trap
option klu

* Band and control voltage are changed with alter, because each reset re-expands the netlist.
let supply = @vsup[dc]

foreach target 500 800
  let ftarget = $target*1e6
  * Ten cycles of the target, timed over four periods from the 2nd edge, still time a band that
  * runs at 0.55 of the target (band 4 at 0.9 V is near 0.6 of 800 MHz at ss).
  let tstep = 1/(25*ftarget)
  let tstop = 10/ftarget

  * band: successive approximation at 0.9 V (steps 4 2 1), then the band above if nearer (step 0)
  let code = 0
  let fcode = 0
  foreach bit 4 2 1 0
    if $bit > 0
      let trial = code + $bit
    else
      let trial = code + 1
    end
    if trial <= 7
      let level2 = supply*floor(trial/4)
      let level1 = supply*(floor(trial/2) - 2*floor(trial/4))
      let level0 = supply*(trial - 2*floor(trial/2))
      alter vb2 dc = $&level2
      alter vb1 dc = $&level1
      alter vb0 dc = $&level0
      alter vctl dc = 0.9
      tran $&tstep $&tstop 0 $&tstep
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=2
      meas tran t2 when v(outp)=v(outn) rise=6
      let freq = 0
      if t1 > 0
        if t2 > t1
          let freq = 4/(t2-t1)
        end
      end
      if $bit > 0
        if freq <= ftarget
          let code = trial
          let fcode = freq
        end
      else
        if fcode > 0
          if freq*fcode < ftarget*ftarget
            let code = trial
            let fcode = freq
          end
        end
      end
      destroy all
    end
  end

  * control voltage: secant steps on log f from the band's point at 0.9 V, clamped to the window
  * 0.55 to 1.25 V, with Kvco/f of 0.5 per volt for the first step. A band that was never timed
  * (every trial above target) is timed at 0.9 V first.
  let level2 = supply*floor(code/4)
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  let vlast = 0.9
  let flast = fcode
  let slope = 0.5
  let vnext = 0.9
  if flast <= 0
    alter vctl dc = 0.9
    tran $&tstep $&tstop 0 $&tstep
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=2
    meas tran t2 when v(outp)=v(outn) rise=6
    let flast = ftarget/2
    if t1 > 0
      if t2 > t1
        let flast = 4/(t2-t1)
      end
    end
    destroy all
  end
  let vnext = vlast + ln(ftarget/flast)/slope
  repeat 2
    if vnext < 0.55
      let vnext = 0.55
    end
    if vnext > 1.25
      let vnext = 1.25
    end
    alter vctl dc = $&vnext
    tran $&tstep $&tstop 0 $&tstep
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=2
    meas tran t2 when v(outp)=v(outn) rise=6
    let freq = 0
    if t1 > 0
      if t2 > t1
        let freq = 4/(t2-t1)
      end
    end
    if freq > 0
      if abs(vnext - vlast) > 1e-4
        let slope = ln(freq/flast)/(vnext - vlast)
      end
      let vlast = vnext
      let flast = freq
      if slope > 0.05
        let vnext = vlast + ln(ftarget/flast)/slope
      end
    end
    destroy all
  end
  if vnext < 0.55
    let vnext = 0.55
  end
  if vnext > 1.25
    let vnext = 1.25
  end
  let vfinal = vnext
  echo "target $target band $&code vctrl $&vfinal"

  * buffer run
  alter vctl dc = $&vfinal
  tran 10p 14n 0 10p
  wrdata outbuf_{$target}.txt v(out) i(vbuf) v(outp) v(outn)
  destroy all
end
.endc
.end
