vco feed noise: current noise into the ring node, tuning gain and frequency at band 4 and 0.9 V

.param band=4 vc=0.9 vring=1.15 ringon=1
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}

Vsup vdd 0 {vdd}

* running ring with its loads, for the frequency and Kvco at the operating point
* Its supply is turned off for the noise run, whose operating point it would otherwise hold up.
Vsupring vddring 0 {ringon*vdd}
Vb2 b2in 0 {bit2*ringon*vdd}
Vb1 b1in 0 {bit1*ringon*vdd}
Vb0 b0in 0 {bit0*ringon*vdd}
Xbuf2 b2in 0 0 vddring vddring b2 sky130_fd_sc_hd__buf_2
Xbuf1 b1in 0 0 vddring vddring b1 sky130_fd_sc_hd__buf_2
Xbuf0 b0in 0 0 vddring vddring b0 sky130_fd_sc_hd__buf_2
Vctl vsrc 0 {vc}
Rfilter vsrc vctrl 8.6k $ R3
Cfilter vctrl 0 0.6p $ C3 less the ring's own input
Xbias iref_cp iref_dad iref vmid vddring 0 bias
XDcp iref_cp iref_cp vddring vddring sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vddring vddring sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdut vctrl b2 b1 b0 outp outn iref vddring 0 vco
Xmmd outp outn p4 p3 p2 p1 p0 div win share vddring 0 mmd
Xp4 0 0 vddring vddring p4high p4 sky130_fd_sc_hd__conb_1
Xp3 0 0 vddring vddring p3 p3low sky130_fd_sc_hd__conb_1
Xp2 0 0 vddring vddring p2 p2low sky130_fd_sc_hd__conb_1
Xp1 0 0 vddring vddring p1high p1 sky130_fd_sc_hd__conb_1
Xp0 0 0 vddring vddring p0high p0 sky130_fd_sc_hd__conb_1
Cdiv div 0 10f $ detector input and logic clock buffer, estimate
Cwin win 0 20f $ DAD array window switches, estimate
Cshare share 0 15f $ filter switch gate and comparator clock, estimate
Xoutbuf outp outn out vddring 0 outbuf
Cload out 0 50f

* feed alone with its own bias block, the ring node held at the ring's mean voltage
* Hsense turns the ring current into a voltage for .noise and adds no noise of its own.
Xbiasn ncp ndad niref nvmid vdd 0 bias
XDncp ncp ncp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDndad ndad ndad vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vctln nctrl 0 dc {vc} ac 1
Xfeed nctrl niref nring vdd 0 vco_feed
Vring nring 0 {vring}
Hsense sense 0 Vring 1

.ic v(outp)=0 v(outn)=1

.control
set num_threads=1
option method=trap

* frequency either side of the operating point, 25 steps a cycle as in the tuning bench
let ftop = 1.25e9/1.75
let tstep = 1/(25*ftop)
let tstop = 26/ftop
set side = low
foreach v 0.88 0.92
  alterparam vc = $v
  reset
  tran $&tstep $&tstop 0 $&tstep
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=4
  meas tran tb when v(outp)=v(outn) rise=10
  let freq = -1
  let ringv = -1
  if ta > 0
    if tb > ta
      let freq = 6/(tb-ta)
      meas tran ringv avg v(xdut.ring) from=$&ta to=$&tb
    end
  end
  echo "$side $v $&freq $&ringv" >> vco_feed_point.txt
  set side = high
end
alterparam vc = 0.9
alterparam ringon = 0
alterparam vring = $&ringv
reset
destroy all

* no KLU here, because it breaks .noise
noise v(sense) vctln dec 20 1k 100meg
setplot previous
let gain = onoise_spectrum/inoise_spectrum
wrdata vco_feed_noise.txt onoise_spectrum gain
.endc
.end
