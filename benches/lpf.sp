Loop filter element values and hold settling

Vsup vdd 0 {vdd}

* element values from admittances, vmid and hold at their idle levels
XFa pa va ma ha hba 0 lpf
Vpa pa 0 DC 0 AC 1
Vva va 0 DC 0 AC 0
Vma ma 0 0.9
Vha ha 0 0
Vhba hba 0 {vdd}
XFb pb vb mb hb hbb 0 lpf
Vpb pb 0 DC 0 AC 0
Vvb vb 0 DC 0 AC 1
Vmb mb 0 0.9
Vhb hb 0 0
Vhbb hbb 0 {vdd}

* hold from 0 V, vmid through 100 ohm standing for the bias output
XF pump vctrl vmid hold holdb 0 lpf
Cvco vctrl 0 20f $ tuning gate of the oscillator
Vmid vmsrc 0 0.9
Rmid vmsrc vmid 100
Vhold hsrc 0 PWL(0 {vdd} 2.1u {vdd} 2.1u 0)
XBh hsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XIh hsrc 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2
.ic v(xf.zero)=0 v(pump)=0 v(vctrl)=0

.control
set num_threads=1
ac dec 1 1k 100meg
let yp = -i(vpa)
let yv = -i(vvb)
let r3 = 1/real(yv[0])
let r1 = 1/(real(yp[5]) - 1/r3)
let c2 = imag(yp[5])/(2*pi*1e8)
let c1 = imag(yp[0])/(2*pi*1e3) - c2
let c3 = imag(yv[4])/(2*pi*1e7)
let r1_kohm = r1/1e3
let r3_kohm = r3/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
tran 1n 2.3u uic
meas tran vz2 find v(xf.zero) at=2u
meas tran vp2 find v(pump) at=2u
meas tran vc2 find v(vctrl) at=2u
meas tran vc3 find v(vctrl) at=2.3u
meas tran vz3 find v(xf.zero) at=2.3u
let hold_zero_mv = (vz2-0.9)*1e3
let hold_pump_mv = (vp2-0.9)*1e3
let hold_vctrl_mv = (vc2-0.9)*1e3
let release_step_mv = (vc3-0.9)*1e3
let release_zero_mv = (vz3-0.9)*1e3
echo "hold_zero_mv = $&hold_zero_mv"
echo "hold_pump_mv = $&hold_pump_mv"
echo "hold_vctrl_mv = $&hold_vctrl_mv"
echo "release_step_mv = $&release_step_mv"
echo "release_zero_mv = $&release_zero_mv"
.endc
.end
