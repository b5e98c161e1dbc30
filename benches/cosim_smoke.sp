Smoke test of the div-domain logic through d_cosim
* Run from build/cosim_smoke/ (make -C rtl smoke). Channel preset 0 is 617.28 MHz, N = 12.3456.

.param vdd = 1.8
.param tref = 20n
.param thigh = 4.86n

* stand-in for div, high for three VCO periods
vdiv div_in 0 pulse(0 {vdd} 1n 50p 50p {thigh} {tref})
vrst rst_in 0 pwl(0 {vdd} 115n {vdd} 115.1n 0)
ven en_in 0 {vdd}
vchannel channel_in 0 0

ainputs [channel_in channel_in channel_in en_in rst_in div_in] [ch2 ch1 ch0 dad_en rst div] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* the logic's clock-to-output delay of about 1 ns
alogic [ch2 ch1 ch0 dad_en rst div]
+ [p4 p3 p2 p1 p0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+  d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0] divider_logic
.model divider_logic d_cosim simulation="../cosim/cosim_div.so" delay=1n

aoutputs [p4 p3 p2 p1 p0] [vp4 vp3 vp2 vp1 vp0] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=50p t_fall=50p

.control
set num_threads=1
set numdgt=9

* The first edge out of reset is at 125.9 ns and the first sample's modulus is written
* five edges later (226.9 ns). The window starts mid-cycle and spans 2^12 cycles.
let cycles = 4096
let start = 236.9e-9
let stop = start + cycles * 20e-9
tran 0.5n 82.2u

let good = 0
let mean_bit = vector(5)
let bit = 0
foreach node vp4 vp3 vp2 vp1 vp0
  let avg_level = -1
  meas tran avg_level avg v($node) from=$&start to=$&stop
  if avg_level >= 0
    let good = good + 1
  end
  let mean_bit[bit] = avg_level / 1.8
  let bit = bit + 1
end

if good = 5
  let mean_modulus = 16 * mean_bit[0] + 8 * mean_bit[1] + 4 * mean_bit[2] + 2 * mean_bit[3] + mean_bit[4]
  print mean_modulus
  print cycles
else
  echo "measurement failed"
  quit 1
end
quit 0
.endc

.end
