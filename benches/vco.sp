vco tuning curves, eight bands at seven control voltages

.param band=7 vc=0.9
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

* bias block, its other lines into diodes like the pump's and the DAD's
Vsupbias vddbias 0 {vdd}
Xbias iref_cp iref_dad iref vmid vddbias 0 bias
XDcp iref_cp iref_cp vddbias vddbias sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vddbias vddbias sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

Xdut vctrl b2 b1 b0 outp outn iref vdd 0 vco

* divider at modulus 12 on its own supply, outputs into their estimated loads
Vsupmmd vddmmd 0 {vdd}
Xmmd outp outn p4 p3 p2 p1 p0 div win share vddmmd 0 mmd
Xp4 0 0 vddmmd vddmmd p4high p4 sky130_fd_sc_hd__conb_1
Xp3 0 0 vddmmd vddmmd p3 p3low sky130_fd_sc_hd__conb_1
Xp2 0 0 vddmmd vddmmd p2 p2low sky130_fd_sc_hd__conb_1
Xp1 0 0 vddmmd vddmmd p1high p1 sky130_fd_sc_hd__conb_1
Xp0 0 0 vddmmd vddmmd p0high p0 sky130_fd_sc_hd__conb_1
Cdiv div 0 10f $ detector input and logic clock buffer, estimate
Cwin win 0 20f $ DAD array window switches, estimate
Cshare share 0 15f $ filter switch gate and comparator clock, estimate

* output buffer into its 50 fF load, on its own supply so that supply_a is the oscillator's alone
Vsupbuf vddbuf 0 {vdd}
Xoutbuf outp outn out vddbuf 0 outbuf
Cload out 0 50f

* start from an unbalanced ring
.ic v(outp)=0 v(outn)=1

.control
set num_threads=1
option method=trap
option klu
echo "band vctrl freq vmin vmax ring_v supply_a" > vco_tuning.txt

* 25 steps a cycle at the band's top estimate, which moved the frequency by 0.03% against 50. The
* ring settles within 4 edges, and 26 cycles there still hold 10 edges when the bottom of the window
* runs at 0.42 of that estimate (band 0 at 0.55 V runs at 0.59 of it at tt).
foreach b 0 1 2 3 4 5 6 7
  let ftop = 1.25e9/(1+0.25*(7-$b))
  let tstep = 1/(25*ftop)
  let tstop = 26/ftop
  foreach v 0.55 0.6667 0.7833 0.9 1.0167 1.1333 1.25
    alterparam band = $b
    alterparam vc = $v
    reset
    tran $&tstep $&tstop 0 $&tstep
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(outp)=v(outn) rise=4
    meas tran tlast when v(outp)=v(outn) rise=10
    let freq = -1
    if tfirst > 0
      if tlast > tfirst
        let freq = 6/(tlast-tfirst)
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
