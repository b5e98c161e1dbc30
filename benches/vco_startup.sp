vco start-up: supply ramp with no initial condition, then every band switch

* The band bits follow the ramp as the logic's would, then walk 4 0 7 3 5 1 6 2 4, which
* visits every code and moves every bit both ways. The walk starts just after the ramp ends, 0.14 us
* after the latest start seen (882 ns at ff), and each band is judged on the last 20 ns of its 25 ns.
.param tramp=1u tfirst=1.02u dwell=25n

Vsup vdd 0 pwl(0 0 {tramp} {vdd})

* band bits through kit buffers
Vb2 b2in 0 pwl(0 0 {tramp} {vdd} {tfirst} {vdd} {tfirst+0.1n} 0 {tfirst+dwell} 0 {tfirst+dwell+0.1n} {vdd}
+ {tfirst+2*dwell} {vdd} {tfirst+2*dwell+0.1n} 0 {tfirst+3*dwell} 0 {tfirst+3*dwell+0.1n} {vdd}
+ {tfirst+4*dwell} {vdd} {tfirst+4*dwell+0.1n} 0 {tfirst+5*dwell} 0 {tfirst+5*dwell+0.1n} {vdd}
+ {tfirst+6*dwell} {vdd} {tfirst+6*dwell+0.1n} 0 {tfirst+7*dwell} 0 {tfirst+7*dwell+0.1n} {vdd})
Vb1 b1in 0 pwl(0 0 {tfirst+dwell} 0 {tfirst+dwell+0.1n} {vdd} {tfirst+3*dwell} {vdd} {tfirst+3*dwell+0.1n} 0
+ {tfirst+5*dwell} 0 {tfirst+5*dwell+0.1n} {vdd} {tfirst+7*dwell} {vdd} {tfirst+7*dwell+0.1n} 0)
Vb0 b0in 0 pwl(0 0 {tfirst+dwell} 0 {tfirst+dwell+0.1n} {vdd} {tfirst+5*dwell} {vdd} {tfirst+5*dwell+0.1n} 0)
Xbuf2 b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf1 b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf0 b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* control voltage held at vmid through the filter's last section, as during reset
Rfilter vmid vctrl 8.6k $ R3
Cfilter vctrl 0 0.6p $ C3 less the ring's own input

Xbias iref_cp iref_dad iref vmid vdd 0 bias
XDcp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

Xdut vctrl b2 b1 b0 outp outn iref vdd 0 vco

* divider at modulus 12 and output buffer as the ring's loads
Xmmd outp outn p4 p3 p2 p1 p0 div win share vdd 0 mmd
Xp4 0 0 vdd vdd p4high p4 sky130_fd_sc_hd__conb_1
Xp3 0 0 vdd vdd p3 p3low sky130_fd_sc_hd__conb_1
Xp2 0 0 vdd vdd p2 p2low sky130_fd_sc_hd__conb_1
Xp1 0 0 vdd vdd p1high p1 sky130_fd_sc_hd__conb_1
Xp0 0 0 vdd vdd p0high p0 sky130_fd_sc_hd__conb_1
Cdiv div 0 10f $ detector input and logic clock buffer, estimate
Cwin win 0 20f $ DAD array window switches, estimate
Cshare share 0 15f $ filter switch gate and comparator clock, estimate
Xoutbuf outp outn out vdd 0 outbuf
Cload out 0 50f

.control
set num_threads=1
option method=trap
option klu

* No step limit below 1 ns: until the ring starts nothing moves faster than the ramp, and once it
* runs its own edges set the steps (about 29 a cycle in band 4).
let tstop = 1.02u + 8*25n
tran 1n $&tstop 0 1n
wrdata vco_startup.txt v(outp) v(outn) v(vdd) v(xdut.xfeed.pon) v(xdut.xfeed.fgate) v(iref)
echo "name start stop band" > vco_startup_cases.txt
echo "ramp 0 1.02e-6 4" >> vco_startup_cases.txt
let index = 0
foreach code 0 7 3 5 1 6 2 4
  let start = 1.02u + index*25n
  let stop = start + 25n
  echo "switch $&start $&stop $code" >> vco_startup_cases.txt
  let index = index + 1
end
.endc
.end
