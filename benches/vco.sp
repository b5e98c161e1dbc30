vco tuning curves, eight bands at seven control voltages

.param band=7 vc=0.9 iunit=10u
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}

Vsup vdd 0 {vdd}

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

* bias block stand-in
Iref iref 0 {iunit}

Xdut vctrl b2 b1 b0 outp outn iref vdd 0 vco
Cdividerp outp 0 10f $ divider input stage, estimate
Cdividern outn 0 10f $ divider input stage, estimate

* output buffer into its 50 fF load, on its own supply so that supply_a is the oscillator's alone
Vsupbuf vddbuf 0 {vdd}
Xoutbuf outp outn out vddbuf 0 outbuf
Cload out 0 50f

* start from an unbalanced ring
.ic v(outp)=0 v(outn)=1

.control
set num_threads=1
option method=trap
echo "band vctrl freq vmin vmax ring_v supply_a" > vco_tuning.txt

* 50 steps a cycle at the band's top estimate. 66 cycles there still hold the 28 edges used when the
* bottom of the window runs at 0.42 of that estimate (ss at -40 C reaches 0.46). The ring settles
* within 8 edges, so the count starts there to keep a corner near 5 minutes.
foreach b 0 1 2 3 4 5 6 7
  let ftop = 1.25e9/(1+0.25*(7-$b))
  let tstep = 1/(50*ftop)
  let tstop = 66/ftop
  foreach v 0.55 0.6667 0.7833 0.9 1.0167 1.1333 1.25
    alterparam band = $b
    alterparam vc = $v
    reset
    tran $&tstep $&tstop 0 $&tstep
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(outp)=v(outn) rise=8
    meas tran tlast when v(outp)=v(outn) rise=28
    let freq = -1
    if tfirst > 0
      if tlast > tfirst
        let freq = 20/(tlast-tfirst)
      end
    end
    meas tran vmin min v(outp) from=$&tfirst to=$&tlast
    meas tran vmax max v(outp) from=$&tfirst to=$&tlast
    meas tran ringv avg v(xdut.ring) from=$&tfirst to=$&tlast
    meas tran supply avg i(vsup) from=$&tfirst to=$&tlast
    echo "$b $v $&freq $&vmin $&vmax $&ringv $&supply" >> vco_tuning.txt
    destroy all
  end
end
.endc
.end
