outbuf duty cycle and power, driven by the ring into 50 fF

.param band=4 vc=0.9
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}

Vsup vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}

* band bits through kit buffers, as from the logic
Vb2 b2in 0 {bit2*vdd}
Vb1 b1in 0 {bit1*vdd}
Vb0 b0in 0 {bit0*vdd}
Xbuf2 b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf1 b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf0 b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* control voltage through the filter's last section
Vctl vsrc 0 {vc}
Rfilter vsrc vctrl 10k $ R3
Cfilter vctrl 0 1p $ C3 less the ring's own input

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

foreach target 500 800
  let ftarget = $target*1e6
  let tstep = 1/(50*ftarget)
  let tstop = 14/ftarget

  * band: successive approximation at vmid (steps 4 2 1), then the band above if nearer (step 0)
  let code = 0
  let fcode = 0
  foreach bit 4 2 1 0
    if $bit > 0
      let trial = code + $bit
    else
      let trial = code + 1
    end
    if trial <= 7
      alterparam band = $&trial
      alterparam vc = 0.9
      reset
      tran $&tstep $&tstop 0 $&tstep
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=3
      meas tran t2 when v(outp)=v(outn) rise=9
      let freq = 0
      if t1 > 0
        if t2 > t1
          let freq = 6/(t2-t1)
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
          end
        end
      end
      destroy all
    end
  end

  * control voltage: bisection over the window, 0.55 to 1.25 V in 6 steps (11 mV)
  let low = 0.55
  let high = 1.25
  alterparam band = $&code
  repeat 6
    let vmid = (low + high)/2
    alterparam vc = $&vmid
    reset
    tran $&tstep $&tstop 0 $&tstep
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=3
    meas tran t2 when v(outp)=v(outn) rise=9
    let freq = 0
    if t1 > 0
      if t2 > t1
        let freq = 6/(t2-t1)
      end
    end
    if freq < ftarget
      let low = vmid
    else
      let high = vmid
    end
    destroy all
  end
  let vfinal = (low + high)/2
  echo "target $target band $&code vctrl $&vfinal"

  * buffer run
  alterparam vc = $&vfinal
  reset
  tran 5p 40n 0 5p
  wrdata outbuf_{$target}.txt v(out) i(vbuf) v(outp) v(outn)
  destroy all
end
.endc
.end
