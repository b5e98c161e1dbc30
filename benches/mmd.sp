multi-modulus divider: every modulus 7 to 20 at the ring's top frequency, and power at 800 MHz

.param fvco=1.5g swing_low=0.1 swing_high=1.3
.param tvco={1/fvco}

Vsup vdd 0 {vdd}
Vmmd vddm 0 {vdd}

* ring stand-in: complementary ring nodes through a stage's output resistance
Vclkp srcp 0 pulse({swing_low} {swing_high} 0 {0.3*tvco} {0.3*tvco} {0.2*tvco} {tvco})
Vclkn srcn 0 pulse({swing_high} {swing_low} 0 {0.3*tvco} {0.3*tvco} {0.2*tvco} {tvco})
Rringp srcp outp 1k
Rringn srcn outn 1k
Cbufp outp 0 5f $ output buffer input, estimate
Cbufn outn 0 5f $ output buffer input, estimate

Xdut outp outn p4 p3 p2 p1 p0 div win vddm 0 mmd
Cdiv div 0 10f $ detector input and logic clock buffer, estimate
Cwin win 0 20f $ DAD array window switches, estimate

* modulus sequence, clocked on div's falling edge and written about 1 ns later through kit buffers
Vzero zero 0 0
Abridge [div zero] [divd zerod] tobits
.model tobits adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
Ainvert divd divn invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Asequence [zerod] divn zerod [q4 q3 q2 q1 q0] sequencer
.model sequencer d_state(clk_delay=0.75n reset_delay=1e-12 state_file="$ROOT/benches/mmd_states.txt" reset_state=0)
Adac [q4 q3 q2 q1 q0] [a4 a3 a2 a1 a0] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
Xbuf4 a4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
Xbuf3 a3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
Xbuf2 a2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xbuf1 a1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbuf0 a0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Cp4 p4 0 5f $ route to the divider, estimate
Cp3 p3 0 5f $ route to the divider, estimate
Cp2 p2 0 5f $ route to the divider, estimate
Cp1 p1 0 5f $ route to the divider, estimate
Cp0 p0 0 5f $ route to the divider, estimate

.control
set num_threads=1
option method=trap

* 447 cycles of sequence after about 60 cycles of start-up; 27 steps a cycle are enough to count edges
tran 25p 330n
wrdata mmd_waves.txt v(outp) v(outn) v(div) v(win) v(p4) v(p3) v(p2) v(p1) v(p0)
meas tran fclk_top trig v(outp) val=0.7 rise=10 targ v(outp) val=0.7 rise=110
let ftop_mhz = 100/fclk_top/1e6
print ftop_mhz

* power at 800 MHz with the sequence running
alterparam fvco=800meg
reset
tran 25p 100n 40n
meas tran imean avg i(vmmd) from=40n to=100n
meas tran vmean avg v(vddm) from=40n to=100n
let power_mw = -imean*vmean*1e3
print power_mw
.endc
.end
