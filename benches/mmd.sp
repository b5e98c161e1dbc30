multi-modulus divider: every modulus 7 to 20 clocked by the ring at its top frequency, output timing, and power at 800 MHz

Vsup vdd 0 {vdd}
Vmmd vddm 0 {vdd}
Vring vddr 0 {vdd}

* ring oscillator, band bits and control voltage as from the logic and the filter
Vb2 b2in 0 {vdd}
Vb1 b1in 0 {vdd}
Vb0 b0in 0 {vdd}
Xband2 b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xband1 b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xband0 b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Vctl vsrc 0 1.25
Rfilter vsrc vctrl 8.6k $ R3
Cfilter vctrl 0 0.6p $ C3 less the ring's own input
Xbias icp idad iref vmid vdd 0 bias
Rcp vdd icp 20k $ pump mirror stand-in
Rdad vdd idad 20k $ DAD mirror stand-in
Xring vctrl b2 b1 b0 outp outn iref vddr 0 vco
Cbufp outp 0 15f $ output buffer input, estimate
Cbufn outn 0 15f $ output buffer input, estimate
.ic v(outp)=0 v(outn)=1

Xdut outp outn p4 p3 p2 p1 p0 div win share vddm 0 mmd
Cdiv div 0 10f $ detector input and logic clock buffer, estimate
Cwin win 0 20f $ DAD array window switches, estimate
Cshare share 0 15f $ filter switch gate and comparator clock, estimate

* modulus sequence, clocked on div's falling edge and written about 1 ns later through kit buffers
Vzero zero 0 0
Abridge [div zero] [divd zerod] tobits
.model tobits adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
Ainvert divd divn invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Asequence [zerod] divn zerod [q4 q3 q2 q1 q0] sequencer
.model sequencer d_state(clk_delay=0.75n reset_delay=1e-12 state_file="$ROOT/benches/mmd_states.txt" reset_state=0)
Adac [q4 q3 q2 q1 q0] [a4 a3 a2 a1 a0] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
Xbuf4 a4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
Xbuf3 a3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
Xbuf2 a2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xbuf1 a1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbuf0 a0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Cp4 p4 0 5f $ route to the divider, estimate
Cp3 p3 0 5f $ route to the divider, estimate
Cp2 p2 0 5f $ route to the divider, estimate
Cp1 p1 0 5f $ route to the divider, estimate
Cp0 p0 0 5f $ route to the divider, estimate

.control
set num_threads=1
option method=trap
option klu

* Keep the default truncation tolerance. The sequencer's A devices would otherwise cut trtol to 1
* for the whole circuit, and the long run then took 2.5 times the steps.
set xtrtol=7

* Band and control voltage are changed with alter, because each reset re-expands the netlist.
let supply = @vsup[dc]

* top frequency from a short start-up run, then the whole sequence at 25 steps a cycle
* The sequence takes 425 cycles from the first div edge, about one cycle after the start. Its last
* period closed at cycle 439 (tt) to 448 (ss) in the CI run of d78b753, so the run stops at 460.
tran 40p 25n
let ftop = -1
meas tran tfirst when v(outp)=v(outn) rise=4
meas tran tlast when v(outp)=v(outn) rise=14
if tlast > tfirst
  let ftop = 10/(tlast-tfirst)
end
let ftop_mhz = ftop/1e6
print ftop_mhz
let tstep = 1/(25*ftop)
let tstop = 460/ftop
tran $&tstep $&tstop 0 $&tstep
wrdata mmd_waves.txt v(outp) v(outn) v(div) v(win) v(share) v(p4) v(p3) v(p2) v(p1) v(p0)
destroy all

* power at 800 MHz: the band nearest 800 MHz at mid window, searched downwards until a band runs
* below 800 MHz, then the control voltage interpolated between the window ends
* Four periods from the 4th edge are enough here, as in the oscillator bench, so each run stops at 20 ns.
set bbest = 7
set fbest = 0
set searching = 1
foreach b 7 6 5 4
  if $searching > 0
    let level2 = supply*floor($b/4)
    let level1 = supply*(floor($b/2) - 2*floor($b/4))
    let level0 = supply*($b - 2*floor($b/2))
    alter vb2 dc = $&level2
    alter vb1 dc = $&level1
    alter vb0 dc = $&level0
    alter vctl dc = 0.9
    tran 40p 20n
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(outp)=v(outn) rise=4
    meas tran tlast when v(outp)=v(outn) rise=8
    if tlast > tfirst
      let fmid = 4/(tlast-tfirst)
      let fold = $fbest
      if abs(fmid-800e6) < abs(fold-800e6)
        set bbest = $b
        set fbest = "$&fmid"
      end
      if fmid < 800e6
        set searching = 0
      end
    end
    destroy all
  end
end
let level2 = supply*floor($bbest/4)
let level1 = supply*(floor($bbest/2) - 2*floor($bbest/4))
let level0 = supply*($bbest - 2*floor($bbest/2))
alter vb2 dc = $&level2
alter vb1 dc = $&level1
alter vb0 dc = $&level0
set fends = ( )
foreach v 0.55 1.25
  alter vctl dc = $v
  tran 40p 20n
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(outp)=v(outn) rise=4
  meas tran tlast when v(outp)=v(outn) rise=8
  let fend = -1
  if tlast > tfirst
    let fend = 4/(tlast-tfirst)
  end
  set fends = ( $fends "$&fend" )
  destroy all
end
let flow = $fends[1]
let fhigh = $fends[2]
let vpower = 0.9
if flow > 0
  if fhigh > flow
    let vpower = 0.55 + 0.7*(800e6-flow)/(fhigh-flow)
  end
end
if vpower > 1.25
  let vpower = 1.25
end
if vpower < 0.55
  let vpower = 0.55
end
alter vctl dc = $&vpower
tran 20p 100n 30n
let tfirst = -1
let tlast = -1
meas tran tfirst when v(outp)=v(outn) rise=10
meas tran tlast when v(outp)=v(outn) rise=40
meas tran imean avg i(vmmd) from=40n to=100n
meas tran vmean avg v(vddm) from=40n to=100n
if tlast > tfirst
  let power_fvco_mhz = 30/(tlast-tfirst)/1e6
  let power_mw = -imean*vmean*1e3
  print power_fvco_mhz
  print power_mw
end
.endc
.end
