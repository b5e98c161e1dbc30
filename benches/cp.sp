cp: detector and pump on the sampling capacitor, forced-pulse up/down trim search, mismatch over the window
.param b4=1 b3=0 b2=0 b1=0 b0=0
.param enable=0 forcedc=0 forcepulse=1 holdon=1 rsweep=1e12
.param refdelay=200n divdelay=200n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias block, the unused outputs into the supply
Xbias iref_cp iref_dad iref_vco vmid vdd vss bias
viref_dad iref_dad vdd 0
viref_vco iref_vco vdd 0

* reference and divider through the drivers' output resistance
vref refs 0 pulse(0 {vdd} {refdelay} 100p 100p 9.9n 20n)
vdiv divs 0 pulse(0 {vdd} {divdelay} 100p 100p 9.9n 20n)
rref refs ref 200
rdiv divs div 200

* logic outputs, one kit buffer each
* hold lets go of the pump at 3 ns, and force is on from 5 to 15 ns.
venable ens 0 pwl(0 0 1n 0 1.1n {vdd*enable})
vforce forces 0 pwl(0 {vdd*forcedc} 5n {vdd*forcedc} 5.1n {vdd*forcepulse} 15n {vdd*forcepulse} 15.1n {vdd*forcedc})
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
* sweep would carry other mismatch.
rsweep pump psweep {rsweep}
vsweep psweep 0 0.9

.control
set noaskquit
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* forced-pulse search, as the logic runs it
* Each bit is set, up and dn are forced on for 10 ns, and the bit is cleared again when the pump
* node rises.
let code = 0
let weight = 16
let steps = vector(5)
let index = 0
while index < 5
  let trial = code + weight
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  set value = "$&bit4"
  alterparam b4 = $value
  set value = "$&bit3"
  alterparam b3 = $value
  set value = "$&bit2"
  alterparam b2 = $value
  set value = "$&bit1"
  alterparam b1 = $value
  set value = "$&bit0"
  alterparam b0 = $value
  reset
  tran 20p 26n
  meas tran vstart find v(pump) at=4.5n
  meas tran vend find v(pump) at=25n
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

* Icp from the sink alone at 0.9 V
* A divider edge with the reference held low leaves dn on.
alterparam holdon = 0
alterparam forcepulse = 0
alterparam rsweep = 1
alterparam enable = 1
alterparam divdelay = 2n
reset
tran 10p 30n
meas tran isink avg i(vsweep) from=20n to=30n
let icp = -isink
set icp = "$&icp"
destroy all

* reset pulse with aligned edges, on the pump switches' gates (upb and dn)
alterparam refdelay = 2n
reset
tran 5p 45n
let half = $supply/2
set half = "$&half"
meas tran up_rise when v(upb)=$half fall=2
meas tran up_fall when v(upb)=$half rise=2
meas tran dn_rise when v(dn)=$half rise=2
meas tran dn_fall when v(dn)=$half fall=2
let reset_up = up_fall - up_rise
let reset_dn = dn_fall - dn_rise
set reset_up = "$&reset_up"
set reset_dn = "$&reset_dn"
destroy all

* mismatch over the window, untrimmed and at the code found
* force held on puts both switches on the pump node.
alterparam enable = 0
alterparam refdelay = 200n
alterparam divdelay = 200n
alterparam forcedc = 1
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
dc vsweep 0.55 1.2500001 0.0116666667
let raw = 100*i(vsweep)/$icp
let worst = vecmax(abs(raw))
let index = 0
while index < length(raw)
  if abs(raw[index]) >= worst
    let raw_signed = raw[index]
  end
  let index = index + 1
end
set raw_signed = "$&raw_signed"
destroy all

let bit4 = floor(code/16)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
set value = "$&bit4"
alterparam b4 = $value
set value = "$&bit3"
alterparam b3 = $value
set value = "$&bit2"
alterparam b2 = $value
set value = "$&bit1"
alterparam b1 = $value
set value = "$&bit0"
alterparam b0 = $value
reset
dc vsweep 0.55 1.2500001 0.0116666667
let mismatch = 100*i(vsweep)/$icp
let worst = vecmax(abs(mismatch))
let index = 0
while index < length(mismatch)
  if abs(mismatch[index]) >= worst
    let worst_signed = mismatch[index]
  end
  let index = index + 1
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
