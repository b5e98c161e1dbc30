Behavioural loop around the real div-domain logic, 617.28 MHz
* Design aid only, no figure of it is signed off: ideal stand-ins for every analog block
* around the real logic and the behavioural divider. make dev-loop runs it in build/dev/.

.param vdd = 1.8
.param icp = 100u
.param fref = 50e6
.param ftarget = 617.28e6
.param kvco = 0.565
.param vlock = 0.9
.param tstart = 21.1n

* reference
vref ref 0 pulse(0 {vdd} {tstart} 50p 50p 9.95n 20n)
vrst rst_in 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
ven en_in 0 {vdd}
vch channel_in 0 0

* detector: two flops and a delayed reset
aref [ref] [refd] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
aup one refd nul reset up upn flop
adn one divd nul reset dn dnn flop
.model flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
aone one constant
.model constant d_pullup load=0
anul nul constant_low
.model constant_low d_pulldown load=0
aboth [up dn] reset_early and_gate
.model and_gate d_and rise_delay=250p fall_delay=20p input_load=0
areset reset_early reset buffer
.model buffer d_buffer rise_delay=1p fall_delay=1p input_load=0

* pump and DAD as currents into the filter
apump [up dn win] [upv dnv winv] to_volts
.model to_volts dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p
adad [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0]
+ [c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0] to_volts
bcp 0 pump i = {icp} * (v(upv) - v(dnv))
bdad 0 pump i = {icp / 128} * v(winv) * (126
+ - (32*v(c1_5) + 16*v(c1_4) + 8*v(c1_3) + 4*v(c1_2) + 2*v(c1_1) + v(c1_0))
+ - (32*v(c2_5) + 16*v(c2_4) + 8*v(c2_3) + 4*v(c2_2) + 2*v(c2_1) + v(c2_0))
+ - (32*v(c3_5) + 16*v(c3_4) + 8*v(c3_3) + 4*v(c3_2) + 2*v(c3_1) + v(c3_0))
+ - (32*v(c4_5) + 16*v(c4_4) + 8*v(c4_3) + 4*v(c4_2) + 2*v(c4_1) + v(c4_0)))

* filter
r1 pump c1top 2.68k
c1 c1top 0 298p
c2 pump 0 5.4p
r3 pump vctrl 10k
c3 vctrl 0 1.1p

* oscillator: phase in cycles on a 1 F node, f = ftarget * exp(kvco * (vctrl - vlock))
gphase 0 phase cur = {ftarget} * exp({kvco} * (v(vctrl) - {vlock}))
cphase phase 0 1
rphase phase 0 1e15
bvco vco_out 0 v = {vdd / 2} * (1 + tanh(20 * sin(6.283185307 * v(phase))))
avco [vco_out] [vco] to_logic

* logic and behavioural divider
alogic [channel_in channel_in channel_in en_in rst_in vco] [div win p4 p3 p2 p1 p0
+ d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0] dev_logic
.model dev_logic d_cosim simulation="../cosim/cosim_settle.so" delay=100p
adivd div divd buffer
aview [div refd] [divv refv] to_volts

.ic v(c1top)={vlock} v(pump)={vlock} v(vctrl)={vlock} v(phase)=0.25
.tran 10p 3.2u uic
.control
set num_threads=1
run
wrdata loop_behavioural.data v(refv) v(divv) v(vctrl) v(c1top)
.endc
.end
