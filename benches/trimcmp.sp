Trim comparator: offset, trim step and range, kickback and power

.param cm = 0.9
.param span = 10m
.param code = 16
.param tclk = 20n
.param tramp = 2u
.param o4={floor(code/16)} o3={floor(code/8)-2*floor(code/16)} o2={floor(code/4)-2*floor(code/8)}
.param o1={floor(code/2)-2*floor(code/4)} o0={code-2*floor(code/2)}

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock through a kit buffer, rising edges at 10 ns + k x 20 ns
Vclk csrc 0 PULSE(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk})
XBc csrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* offset code through kit buffers, as from the logic
Vo4 o4src 0 {o4*vdd}
Vo3 o3src 0 {o3*vdd}
Vo2 o2src 0 {o2*vdd}
Vo1 o1src 0 {o1*vdd}
Vo0 o0src 0 {o0*vdd}
XB4 o4src 0 0 vdd vdd ofs4 sky130_fd_sc_hd__buf_1
XB3 o3src 0 0 vdd vdd ofs3 sky130_fd_sc_hd__buf_1
XB2 o2src 0 0 vdd vdd ofs2 sky130_fd_sc_hd__buf_1
XB1 o1src 0 0 vdd vdd ofs1 sky130_fd_sc_hd__buf_1
XB0 o0src 0 0 vdd vdd ofs0 sky130_fd_sc_hd__buf_1

* differential from -span to +span over 100 clocks, then back, around cm
Vp psrc 0 PWL(0 {cm-span/2} {tramp} {cm+span/2} {2*tramp} {cm-span/2})
Vn nsrc 0 PWL(0 {cm+span/2} {tramp} {cm-span/2} {2*tramp} {cm+span/2})
Vap psrc inp 0
Van nsrc inn 0

XDUT inp inn clk ofs4 ofs3 ofs2 ofs1 ofs0 q vdut 0 trimcmp
Cq q 0 5f $ one logic input

.control
set num_threads=1

* untrimmed threshold, hysteresis and kickback at three common-mode levels
foreach level 0.55 0.9 1.25
  alterparam cm = $level
  reset
  tran 10p 4u 0 50p
  * a failed meas keeps the value it had, so each starts from a mark
  let tup = -1
  let tdown = -1
  * decisions at -5 and +5 mV on the way up, then the flips give offset and hysteresis
  meas tran qlow find v(q) at=0.509u
  meas tran qhigh find v(q) at=1.509u
  meas tran tup when v(q)=0.9 rise=1 from=50n
  meas tran tdown when v(q)=0.9 fall=1 from=2.05u
  if tup < 0 or tdown < 0
    echo "error: no flip at cm $level"
    quit 1
  end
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
  let kick_inp_fc = 1e15*max(abs(qpe), abs(qpr))
  meas tran idd avg i(vdut) from=0 to=4u
  let power_uw = -idd*v(vdd)[0]*1e6
  echo "cm $level"
  echo "q_minus5mv = $&qlow"
  echo "q_plus5mv = $&qhigh"
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "kick_fc = $&kick_fc"
  echo "kick_inp_fc = $&kick_inp_fc"
  echo "power_uw = $&power_uw"
end

* trim: thresholds at the ends of the code and beside mid scale, at vmid
alterparam cm = 0.9
alterparam span = 40m
set thresholds = ( )
foreach value 0 15 17 31
  alterparam code = $value
  reset
  tran 10p 4u 0 50p
  let tup = -1
  let tdown = -1
  meas tran tup when v(q)=0.9 rise=1 from=50n
  meas tran tdown when v(q)=0.9 fall=1 from=2.05u
  if tup < 0 or tdown < 0
    echo "error: no flip at code $value"
    quit 1
  end
  let kup = floor((tup - 10n)/20n)
  let kdown = floor((tdown - 10n)/20n)
  let up_mv = -20 + 40*(kup*20n + 10n)/2u
  let down_mv = 20 - 40*(kdown*20n + 10n - 2u)/2u
  let threshold_mv = (up_mv + down_mv)/2
  set thresholds = ( $thresholds "$&threshold_mv" )
  destroy all
end
let trim_low_mv = $thresholds[1]
let trim_high_mv = $thresholds[4]
let trim_step_mv = (trim_high_mv - trim_low_mv)/31
let trim_mid_step_mv = ($thresholds[3] - $thresholds[2])/2
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_mid_step_mv = $&trim_mid_step_mv"
.endc
.end
