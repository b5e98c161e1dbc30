Trim comparator offset, kickback and power

.param cm = 0.9
.param tclk = 20n
.param tramp = 2u

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock through a kit buffer, rising edges at 10 ns + k x 20 ns
Vclk csrc 0 PULSE(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk})
XBc csrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* differential from -10 to +10 mV over 100 clocks, then back, around cm
Vp psrc 0 PWL(0 {cm-5m} {tramp} {cm+5m} {2*tramp} {cm-5m})
Vn nsrc 0 PWL(0 {cm+5m} {tramp} {cm-5m} {2*tramp} {cm+5m})
Vap psrc inp 0
Van nsrc inn 0

XDUT inp inn clk q vdut 0 trimcmp
Cq q 0 5f $ one logic input

.control
set num_threads=1
foreach level 0.55 0.9 1.25
  alterparam cm = $level
  reset
  tran 10p 4u 0 50p
  * decisions at -5 and +5 mV on the way up, then the flips give offset and hysteresis
  meas tran qlow find v(q) at=0.509u
  meas tran qhigh find v(q) at=1.509u
  meas tran tup when v(q)=0.9 rise=1 from=50n
  meas tran tdown when v(q)=0.9 fall=1 from=2.05u
  let kup = floor((tup - 10n)/20n)
  let kdown = floor((tdown - 10n)/20n)
  let up_mv = -10 + 20*(kup*20n + 10n)/2u
  let down_mv = 10 - 20*(kdown*20n + 10n - 2u)/2u
  let offset_mv = (up_mv + down_mv)/2
  let hysteresis_mv = up_mv - down_mv
  * kickback on the +9 mV cycle, evaluation and reset halves
  meas tran qpe integ i(vap) from=1.91u to=1.92u
  meas tran qpr integ i(vap) from=1.92u to=1.93u
  meas tran qne integ i(van) from=1.91u to=1.92u
  meas tran qnr integ i(van) from=1.92u to=1.93u
  let kick_fc = 1e15*max(max(abs(qpe), abs(qpr)), max(abs(qne), abs(qnr)))
  meas tran idd avg i(vdut) from=0 to=4u
  let power_uw = -idd*v(vdd)[0]*1e6
  echo "cm $level"
  echo "q_minus5mv = $&qlow"
  echo "q_plus5mv = $&qhigh"
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "kick_fc = $&kick_fc"
  echo "power_uw = $&power_uw"
end
.endc
.end
