cp: detector and charge pump into the loop filter, up/down currents over the window
.param iunit=10u

* supplies, one per block for power
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0

* reference and divider edges, aligned, through the drivers' output resistance
vref refs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv divs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref refs ref 200
rdiv divs div 200

* detector, pump and filter, hold released
Xpfd ref div up upb dn dnb vddp vss pfd
Xcp up upb dn dnb pumpcp iref vddc vss cp
iref iref vss {iunit}
vq pumpcp pump 0
Xlpf pump vctrl vmid hold holdb vss lpf
vhold hold 0 0
vholdb holdb 0 {vdd}
vmid vmids 0 0.9
rmid vmids vmid 1k
Cvco vctrl vss 0.1p $ stands for the oscillator's input

* pump with its switches held, for the current sweep
vup sup 0 0
vupb supb 0 {vdd}
vdn sdn 0 0
vdnb sdnb 0 {vdd}
Xstat sup supb sdn sdnb spump siref vdds vss cp
istat siref vss {iunit}
vpump spump 0 0.9

.ic v(pump)=0.9 v(xlpf.zero)=0.9 v(vctrl)=0.9

.control
set noaskquit

* reset pulse, net charge per cycle and power, aligned edges
op
let supply = v(vddp)
let half = supply/2
set supply = "$&supply"
set half = "$&half"
tran 5p 102n
rusage time
meas tran up_rise when v(up)=$half rise=3
meas tran up_fall when v(up)=$half fall=3
meas tran dn_rise when v(dn)=$half rise=3
meas tran dn_fall when v(dn)=$half fall=3
meas tran charge_a integ i(vq) from=60n to=80n
meas tran charge_b integ i(vq) from=80n to=100n
meas tran ipfd avg i(vddp) from=60n to=100n
meas tran icpsup avg i(vddc) from=60n to=100n
let reset_up = up_fall - up_rise
let reset_dn = dn_fall - dn_rise
let charge = (charge_a + charge_b)/2
let pfd_power = -ipfd*$supply
let cp_power = -icpsup*$supply

* up only, both, down only; the point spacing puts the seven report points on the sweep
alter vup dc=$supply
alter vupb dc=0
dc vpump 0.55 1.2500001 0.0116666667
rusage time
let iup = i(vpump)
alter vdn dc=$supply
alter vdnb dc=0
dc vpump 0.55 1.2500001 0.0116666667
rusage time
let idiff = i(vpump)
alter vup dc=0
alter vupb dc=$supply
dc vpump 0.55 1.2500001 0.0116666667
rusage time
let idn = -i(vpump)
let icp = (dc1.iup + idn)/2
let mismatch = 100*dc2.idiff/icp
let worst = vecmax(abs(mismatch))
let index = 0
let worst_signed = 0
while index < length(mismatch)
  if abs(mismatch[index]) >= worst
    let worst_signed = mismatch[index]
  end
  let index = index + 1
end

echo "updn_mismatch_pct = $&worst_signed"
let point = mismatch[0]
echo "mismatch_0p550_pct = $&point"
let point = mismatch[10]
echo "mismatch_0p667_pct = $&point"
let point = mismatch[20]
echo "mismatch_0p783_pct = $&point"
let point = mismatch[30]
echo "mismatch_0p900_pct = $&point"
let point = mismatch[40]
echo "mismatch_1p017_pct = $&point"
let point = mismatch[50]
echo "mismatch_1p133_pct = $&point"
let point = mismatch[60]
echo "mismatch_1p250_pct = $&point"
let point = 1e6*icp[30]
echo "icp_ua = $&point"
let point = 1e6*dc1.iup[30]
echo "iup_ua = $&point"
let point = 1e6*idn[30]
echo "idn_ua = $&point"
let point = 1e12*tran1.reset_up
echo "reset_up_ps = $&point"
let point = 1e12*tran1.reset_dn
echo "reset_dn_ps = $&point"
let point = 1e15*tran1.charge
echo "net_charge_fc = $&point"
let point = 1e12*tran1.charge/icp[30]
echo "net_charge_ps = $&point"
let point = 1e6*tran1.pfd_power
echo "pfd_power_uw = $&point"
let point = 1e6*tran1.cp_power
echo "cp_power_uw = $&point"
.endc
.end
