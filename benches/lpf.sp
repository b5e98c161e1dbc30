Sampled loop filter: element values, share switch, charge transfer and hold settling

.param tshare = 1.25n
.param vlevel = 0.9

Vsup vdd 0 {vdd}
Vlow lo 0 0
Vhigh hi 0 {vdd}

* element values from admittances with the share switch open
XFa pa fa va ma lo hi lo hi vdd 0 lpf
Vpa pa 0 DC 0.9 AC 1
Vfa fa 0 DC 0.9 AC 0
Vva va 0 DC 0.9 AC 0
Vma ma 0 0.9
XFb pb fb vb mb lo hi lo hi vdd 0 lpf
Vpb pb 0 DC 0.9 AC 0
Vfb fb 0 DC 0.9 AC 1
Vvb vb 0 DC 0.9 AC 0
Vmb mb 0 0.9
XFc pc fc vc mc lo hi lo hi vdd 0 lpf
Vpc pc 0 DC 0.9 AC 0
Vfc fc 0 DC 0.9 AC 0
Vvc vc 0 DC 0.9 AC 1
Vmc mc 0 0.9

* switch resistance, share held on, 10 mV across it
XFr pr fr vr mr hi hi lo hi vdd 0 lpf
Vpr pr 0 {vlevel}
Vfr fr 0 {vlevel+10m}
Vmr mr 0 0.9

* bias block for vmid
Xbias icp idad ivco vmid vdd 0 bias
Rcp vdd icp 20k $ pump mirror stand-in
Rdad vdd idad 20k $ DAD mirror stand-in
Rvco vdd ivco 20k $ oscillator mirror stand-in

* one share pulse with Cs 100 mV above filt, then hold from 0 V with share running at 50 MHz
Vsh shsrc 0 PULSE(0 {vdd} 20n 100p 100p {tshare-100p} 20n)
XBs shsrc 0 0 vdd vdd share sky130_fd_sc_hd__buf_2
Ven ensrc 0 {vdd}
XBe ensrc 0 0 vdd vdd share_en sky130_fd_sc_hd__buf_2
XFs ps fs vs vmid share share_en lo hi vdd 0 lpf
Cvcos vs 0 80f $ tuning gate of the oscillator, 60 to 100 fF
Ccmps ps 0 5f $ comparator input
XFz pz fz vz vmid share share_en lo hi vdd 0 lpf
Cvcoz vz 0 80f $ tuning gate of the oscillator, 60 to 100 fF
Ccmpz pz 0 5f $ comparator input
Vhold hsrc 0 PWL(0 {vdd} 2.06u {vdd} 2.061u 0)
XBh hsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
XIh hsrc 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2
XFh ph fh vh vmid share share_en hold holdb vdd 0 lpf
Cvcoh vh 0 80f $ tuning gate of the oscillator, 60 to 100 fF
Ccmph ph 0 5f $ comparator input
.ic v(ps)=1.0 v(fs)=0.9 v(vs)=0.9 v(xfs.zero)=0.9 v(pz)=0.9 v(fz)=0.9 v(vz)=0.9 v(xfz.zero)=0.9 v(ph)=0 v(fh)=0 v(vh)=0 v(xfh.zero)=0

.control
set num_threads=1
option method=trap

ac dec 1 1k 100meg
let yp = -i(vpa)
let yf = -i(vfb)
let yv = -i(vvc)
let cs = imag(yp[0])/(2*pi*1e3)
let r3 = 1/real(yv[0])
let r1 = 1/(real(yf[5]) - 1/r3)
let c2 = imag(yf[5])/(2*pi*1e8)
let c1 = imag(yf[0])/(2*pi*1e3) - c2
let c3 = imag(yv[4])/(2*pi*1e7)
let cs_pf = cs*1e12
let r1_kohm = r1/1e3
let r3_kohm = r3/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
echo "cs_pf = $&cs_pf"
set cs_farad = "$&cs"
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"

* switch resistance over the window, the worst printed
set ron_max = 0
foreach level 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25
  alterparam vlevel = $level
  reset
  op
  let ron = 10m/abs(i(vfr))
  if ron > $ron_max
    set ron_max = "$&ron"
  end
end
let share_ron_ohm = $ron_max
let share_tau_ratio = share_ron_ohm*$cs_farad/1.25n
echo "share_ron_ohm = $&share_ron_ohm"
echo "share_tau_ratio = $&share_tau_ratio"

alterparam vlevel = 0.9
reset
tran 10p 2.2u 0 1n
meas tran tshare_on when v(share)=0.9 rise=1
meas tran tswitch_on when v(xfs.sw)=0.9 rise=1
let vsplit = v(ps) - v(fs)
meas tran vdiff find vsplit at=19.9n
meas tran vleft find vsplit at=22n
let vshift = v(pz) - v(fz)
meas tran vinjected find vshift at=22n
let share_delay_ns = (tswitch_on - tshare_on)*1e9
let share_residual_pct = 100*(vleft - vinjected)/vdiff
let share_injection_fc = 1e15*vinjected*$cs_farad
echo "share_delay_ns = $&share_delay_ns"
echo "share_residual_pct = $&share_residual_pct"
echo "share_injection_fc = $&share_injection_fc"
meas tran vz2 find v(xfh.zero) at=2.04u
meas tran vp2 find v(ph) at=2.04u
meas tran vf2 find v(fh) at=2.04u
meas tran vc2 find v(vh) at=2.04u
meas tran vm2 find v(vmid) at=2.04u
meas tran vc3 find v(vh) at=2.19u
meas tran vm3 find v(vmid) at=2.19u
let hold_zero_mv = (vz2-vm2)*1e3
let hold_pump_mv = (vp2-vm2)*1e3
let hold_filt_mv = (vf2-vm2)*1e3
let hold_vctrl_mv = (vc2-vm2)*1e3
let release_step_mv = (vc3-vm3)*1e3
echo "hold_zero_mv = $&hold_zero_mv"
echo "hold_pump_mv = $&hold_pump_mv"
echo "hold_filt_mv = $&hold_filt_mv"
echo "hold_vctrl_mv = $&hold_vctrl_mv"
echo "release_step_mv = $&release_step_mv"
.endc
.end
