bias: start-up from a 1 us supply ramp, unit currents, vmid into the held filter
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* consumers' diodes: the pump's lvt unit, and plain PMOS diodes for the DAD and oscillator
XDcp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDdad iref_dad iref_dad vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDvco iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vmcp iref_cp icp 0
vmdad iref_dad idad 0
vmvco iref_vco ivco 0
Xbias icp idad ivco vmid vdd vss bias

* filter held at vmid from the start, all plates at 0 V, share open
Xlpf pump filt vctrl vmid share vdd vdd holdb vdd vss lpf
vholdb holdb 0 0
vshare share 0 0
Cvco vctrl vss 0.1p $ stands for the oscillator's input

.control
set noaskquit
tran 2n 6u
meas tran vmid_final find v(vmid) at=6u
meas tran vctrl_2us find v(vctrl) at=3u
meas tran zero_2us find v(xlpf.zero) at=3u
meas tran cp_ua find i(vmcp) at=6u
meas tran dad_ua find i(vmdad) at=6u
meas tran vco_ua find i(vmvco) at=6u
meas tran supply avg i(vdd) from=5.5u to=6u
let error = 1e3*max(abs(vctrl_2us - vmid_final), abs(zero_2us - vmid_final))
let supply_level = v(vdd)[length(v(vdd))-1]
let own = 1e6*(-supply - cp_ua - dad_ua - vco_ua)*supply_level
let total = -1e6*supply*supply_level
echo "vmid_v = $&vmid_final"
echo "vmid_error_2us_mv = $&error"
let point = 1e6*cp_ua
echo "iref_cp_ua = $&point"
let point = 1e6*dad_ua
echo "iref_dad_ua = $&point"
let point = 1e6*vco_ua
echo "iref_vco_ua = $&point"
echo "bias_power_uw = $&own"
echo "bias_power_with_sinks_uw = $&total"
.endc
.end
