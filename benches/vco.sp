vco tuning curves, eight bands at five control voltages

Vsup vdd 0 {vdd}

* band bits through kit buffers, as from the logic
Vb2 b2in 0 0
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
Vsupbias vddbias 0 {vdd}
Xbias iref_cp iref_dad iref vmid vddbias 0 bias
XDcp iref_cp iref_cp vddbias vddbias sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vddbias vddbias sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

Xdut vctrl b2 b1 b0 outp outn iref vdd 0 vco

* divider at modulus 12 on its own supply, outputs into their estimated loads
* The divider powers up at the start of every run. Powered in the operating point, its floating
* dynamic nodes failed dynamic gmin stepping at ff and -40 C, which cost 8 s a point.
Vsupmmd vddmmd 0 pwl(0 0 0.2n {vdd})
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

* Band and vctrl change by alter, because a reset re-expands the netlist (about 4 s).
let supply = @vsup[dc]

* Each run is timed from a lower bound of its frequency, the last one measured raised with Kvco/f of
* 0.25 per volt, because every band rises with vctrl at 0.38 per volt or more and starts above the
* band below. Its step is a 30th of the period predicted with Kvco/f of 0.55 per volt, so every point
* gets about the same steps a cycle and their errors cancel in the overlaps. Four periods are timed
* from the 2nd edge, because only the first period after the start is off by more than the 0.1%
* that four periods resolve.
* A point that misses its 6th edge runs again three times as long. The first point is stepped as
* for 454 MHz.
set fbottom = 1.8e8
set fprevious = $fbottom
set vprevious = 0.55
set fstep = 4.54e8
foreach b 0 1 2 3 4 5 6 7
  let level2 = supply*floor($b/4)
  let level1 = supply*(floor($b/2) - 2*floor($b/4))
  let level0 = supply*($b - 2*floor($b/2))
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  set first = 1
  foreach v 0.55 0.6667 0.9 1.1333 1.25
    alter vctl dc = $v
    if $first < 1
      let predicted = $fprevious*exp(0.55*($v - $vprevious))
      set fstep = "$&predicted"
    end
    set length = 6.5
    set measured = -1
    foreach attempt 1 2
     if $measured < 0
      let tstep = 1/(30*$fstep)
      let flower = $fprevious*exp(0.25*($v - $vprevious))
      let tstop = $length/flower
      tran $&tstep $&tstop 0 $&tstep
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when v(outp)=v(outn) rise=2
      meas tran tlast when v(outp)=v(outn) rise=6
      let freq = -1
      if tfirst > 0
        if tlast > tfirst
          let freq = 4/(tlast-tfirst)
        end
      end
      if freq > 0
        meas tran vmin min v(outp) from=$&tfirst to=$&tlast
        meas tran vmax max v(outp) from=$&tfirst to=$&tlast
        meas tran ringv avg v(xdut.ring) from=$&tfirst to=$&tlast
        meas tran supply_a avg i(vsup) from=$&tfirst to=$&tlast
        echo "$b $v $&freq $&vmin $&vmax $&ringv $&supply_a" >> vco_tuning.txt
        set measured = "$&freq"
      else
        set length = 19.5
      end
      destroy all
     end
    end
    if $measured > 0
      set fprevious = $measured
      set vprevious = $v
      if $first > 0
        set fbottom = $measured
      end
    end
    set first = 0
  end
  set fprevious = $fbottom
  set vprevious = 0.55
  let predicted = 1.15*$fbottom
  set fstep = "$&predicted"
end
.endc
.end
