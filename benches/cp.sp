cp: detector and pump on the sampling capacitor, forced-pulse up/down trim search, mismatch over the window
.param b4=1 b3=0 b2=0 b1=0 b0=0
.param enable=0 forcedc=0 forcepulse=1 holdon=1 rsweep=1e12
.param refdelay=200n divdelay=200n refperiod=20n divperiod=20n
.param vlow=0.9 vhigh=0.9 ramp=792u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block, the unused outputs into the supply
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_dad iref_dad vdd 0
viref_vco iref_vco vdd 0

* reference and divider through the drivers' output resistance
vref refs 0 pulse(0 {vdd} {refdelay} 100p 100p {refperiod/2-100p} {refperiod})
vdiv divs 0 pulse(0 {vdd} {divdelay} 100p 100p {divperiod/2-100p} {divperiod})
rref refs ref 200
rdiv divs div 200

* logic outputs, one kit buffer each
* hold lets go of the pump at 3 ns, and force is on from 5 to 35 ns.
venable ens 0 pwl(0 0 1n 0 1.1n {vdd*enable})
vforce forces 0 pwl(0 {vdd*forcedc} 5n {vdd*forcedc} 5.1n {vdd*forcepulse} 35n {vdd*forcepulse} 35.1n {vdd*forcedc})
vhold holds 0 pwl(0 {vdd*holdon} 3n {vdd*holdon} 3.1n 0)
vb4 bs4 0 {vdd*b4}
vb3 bs3 0 {vdd*b3}
vb2 bs2 0 {vdd*b2}
vb1 bs1 0 {vdd*b1}
vb0 bs0 0 {vdd*b0}
XBen ens vss vss vdd vdd en sky130_fd_sc_hd__buf_2
XBforce forces vss vss vdd vdd force sky130_fd_sc_hd__buf_2
XBhold holds vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
XBholdb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_2
XB4 bs4 vss vss vdd vdd updn4 sky130_fd_sc_hd__buf_2
XB3 bs3 vss vss vdd vdd updn3 sky130_fd_sc_hd__buf_2
XB2 bs2 vss vss vdd vdd updn2 sky130_fd_sc_hd__buf_2
XB1 bs1 vss vss vdd vdd updn1 sky130_fd_sc_hd__buf_2
XB0 bs0 vss vss vdd vdd updn0 sky130_fd_sc_hd__buf_2

* detector and pump on Cs alone
Xpfd ref div en force up upb dn dnb vdd vss pfd
Xcp up upb dn dnb updn4 updn3 updn2 updn1 updn0 pump iref_cp vdd vss cp
XCs pump vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
Cwpump pump vss 20f

* hold switch to vmid, as the filter's
XMhn pump hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp pump holdb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sweep source, cut off by 1e12 ohm during the search
* The sweep reaches the same pump through an altered resistor, because a second pump for the
* sweep would carry other mismatch. It sits at 0.9 V until the ramps are switched in.
rsweep pump psweep {rsweep}
vsweep psweep 0 pwl(0 {vlow} {ramp} {vhigh} {2*ramp} {vlow})

.control
set noaskquit
set num_threads=1

* forced-pulse search, as the logic runs it
* Each bit is set, up and dn are forced on for 30 ns, and the bit is cleared again when the pump
* node rises. The code goes in by alter, so the deck is parsed once for all five pulses. Every
* plot is destroyed after its measures, so a failed meas can never pass on an old value.
* The pump ramps slowly under the forced pulse, so the step may grow to 1 ns there. That moved
* the step at code 16 by 0.1% and no decision.
* Operating points go straight to gmin stepping, because the plain Newton start fails here.
let code = 0
let weight = 16
let steps = vector(5)
let index = 0
while index < 5
  let trial = code + weight
  if index > 0
    let bit4 = $supply*floor(trial/16)
    let bit3 = $supply*(floor(trial/8) - 2*floor(trial/16))
    let bit2 = $supply*(floor(trial/4) - 2*floor(trial/8))
    let bit1 = $supply*(floor(trial/2) - 2*floor(trial/4))
    let bit0 = $supply*(trial - 2*floor(trial/2))
    alter vb4 dc = $&bit4
    alter vb3 dc = $&bit3
    alter vb2 dc = $&bit2
    alter vb1 dc = $&bit1
    alter vb0 dc = $&bit0
  end
  option reltol=1e-4
  option noopiter
  tran 100p 40n 0 1n
  if index = 0
    let supply = v(vdd)[0]
    set supply = "$&supply"
  end
  meas tran vstart find v(pump) at=4.5n
  meas tran vend find v(pump) at=40n
  let rise = vend - vstart
  set rise = "$&rise"
  destroy all
  let steps[index] = $rise
  if $rise <= 0
    let code = code + weight
  end
  let weight = weight/2
  let index = index + 1
end
set found = "$&code"

* reset pulse and Icp in one run
* Reference and divider rise together at 4 ns, which gives the reset pulse on the pump switches'
* gates (upb and dn). A lone divider edge at 14 ns then leaves dn on, and Icp is taken from the
* sink alone at 0.9 V from 18 to 28 ns after that edge.
* A 100 ps maximum step keeps the reset pulses within 0.5 ps of a 50 ps one.
alterparam holdon = 0
alterparam forcepulse = 0
alterparam rsweep = 1
alterparam enable = 1
alterparam refdelay = 4n
alterparam divdelay = 4n
alterparam refperiod = 100n
alterparam divperiod = 10n
reset
option reltol=1e-4
option noopiter
tran 50p 42n 0 100p
let half = $supply/2
set half = "$&half"
meas tran up_rise when v(upb)=$half fall=1
meas tran up_fall when v(upb)=$half rise=1
meas tran dn_rise when v(dn)=$half rise=1
meas tran dn_fall when v(dn)=$half fall=1
meas tran isink avg i(vsweep) from=32n to=42n
let reset_up = up_fall - up_rise
let reset_dn = dn_fall - dn_rise
let icp = -isink
set reset_up = "$&reset_up"
set reset_dn = "$&reset_dn"
set icp = "$&icp"
destroy all

* mismatch over the window, untrimmed and at the code found
* Force held on puts both switches on the pump node, and pump is ramped up and back down over
* 792 us each way. The replica's capacitor draws a current that follows the slope, so the mean
* of the two ramps is taken at each of the 61 window points. The ramps turn three points (35 mV)
* outside the window because the replica takes a few microseconds to pick up a new slope. The
* clocks are delayed by a second so that no edge falls within the ramps.
alterparam enable = 0
alterparam refdelay = 1
alterparam divdelay = 1
alterparam forcedc = 1
alterparam forcepulse = 1
alterparam vlow = 0.515
alterparam vhigh = 1.285
reset
let pass = 0
while pass < 2
  if pass = 0
    let trial = 16
  else
    let trial = $found
  end
  let bit4 = $supply*floor(trial/16)
  let bit3 = $supply*(floor(trial/8) - 2*floor(trial/16))
  let bit2 = $supply*(floor(trial/4) - 2*floor(trial/8))
  let bit1 = $supply*(floor(trial/2) - 2*floor(trial/4))
  let bit0 = $supply*(trial - 2*floor(trial/2))
  alter vb4 dc = $&bit4
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  option reltol=1e-4
  option noopiter
  tran 12u 1584u 0 12u
  linearize i(vsweep)
  let mismatch = vector(61)
  let index = 0
  while index < 61
    let mismatch[index] = 50*(i(vsweep)[index + 3] + i(vsweep)[129 - index])/$icp
    let index = index + 1
  end
  let worst = vecmax(abs(mismatch))
  let index = 0
  while index < 61
    if abs(mismatch[index]) >= worst
      let worst_signed = mismatch[index]
    end
    let index = index + 1
  end
  if pass = 0
    set raw_signed = "$&worst_signed"
    destroy all
  end
  let pass = pass + 1
end

* figures
echo "updn_mismatch_pct = $&worst_signed"
echo "updn_mismatch_untrimmed_pct = $raw_signed"
echo "updn_code = $found"
let point = mismatch[0]
echo "mismatch_0p550_pct = $&point"
let point = mismatch[30]
echo "mismatch_0p900_pct = $&point"
let point = mismatch[60]
echo "mismatch_1p250_pct = $&point"
let point = 1e6*$icp
echo "icp_ua = $&point"
let point = 1e3*steps[0]
echo "force_step_code16_mv = $&point"
let point = 1e12*$reset_up
echo "reset_up_ps = $&point"
let point = 1e12*$reset_dn
echo "reset_dn_ps = $&point"
.endc
.end
