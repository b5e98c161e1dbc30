# Loop model

The loop model is a set of real-number SystemVerilog models of the analog blocks, wrapped around
the real synthesizer logic `pll_ctrl` and compiled by Verilator 5 (`make -C model`). It runs cold
starts, band search, the trims and long stretches of lock in seconds, where the transistor loop
takes minutes for ten reference cycles. The rows `lock_time`, `trim_time`, `cancellation`,
`ref_spur` and `frac_spur` come from it. It also gives the phase-step response that is compared
with the transistors (`model_agreement`), and the noise budget (`model/noise.py`) reads its records
for the residual quantization noise.

Every block model takes its numbers from a parameter file that the characterization writes at the
corner (`benches/characterize.py`). Nothing in the model is fitted to the loop's own result.

## How time advances

Each block places its edges at their own times. The detector sets up and dn at the reference and
divider edges, the divider times div, win and share from the oscillator's half periods, and the
oscillator places each edge where its phase reaches the next half cycle. Whenever an input of
`loop_analog` changes (a pulse, the window, the share switch, hold, a code), the node voltages and
the oscillator's phase are first integrated from the last event to the present with the old
inputs, and only then are the new inputs taken. The integration is RK4 in substeps of at most
20 ps while a current flows or the share switch is closed, and 250 ps otherwise. Each pulse's
charge and its centroid are therefore exact to the substep, which is what the dipole of the third
review's finding 13 needs. A model that sums charge per cycle cannot show that effect.

An oscillator edge is refined once more when vctrl moved during the wait, so it lands within 2 fs
of the phase crossing, and any residue stays in the phase, so no phase is lost.

## Block equations

| Block | Model | Parameters |
|---|---|---|
| oscillator | dφ/dt = s·F_b(v_ctrl), F_b piecewise linear through the measured points of band b and held at its end values outside them | `osc`, `+osc_scale` (s), `+osc_scale_us` |
| divider | counts half periods h from the edge t0 that starts a cycle of M periods: div rises at h = 0, div and win fall at h = 5, share is high from h = 6 to 8, win rises at h = 2M − 5; every output lags its oscillator edge by the retiming delay | `divider_delay`, `DIVIDER_LATENCY` |
| detector | up is set by the reference, dn by div, both only while en is high; both clear one reset delay after both are set; force turns both on | `pfd_reset_delay` |
| pump | i = up·I_up(v_pump, updn) − dn·I_dn(v_pump, updn), each held at its end value past the table and zero beyond the rail it flows from | `pump` or one `pump_sample`, `vdd` |
| DAD | i = win·k·G(g)·[I_off − Σ_a (I_a(d_a) + ε_a(d_a))], win gated by the detector enable | `dad`, `dad_offset`, `dad_gain`, `+dad_gain_scale` (k) |
| window nodes | while the window is open the pump node carries Cs + C_w, and Q_open and Q_close are added at its opening and closing | `window_cap`, `window_charge` |
| residual | Q_res(q) is added to Cs when the window closes, q = (126 − d1 − d2 − d3 − d4)/64 of that window | `qres` |
| sampled filter | the node equations below | `cs`, `share_ron`, `c2`, `r1`, `c1`, `r3`, `c3`, `hold_ron`, `vmid`, `share_delay` |
| comparator | at each rising edge of share, cmpq = (v_pump − v_filt) > V_os + V_extra + (ofs − 16)·V_step, held until the next | `cmp_offset`, `cmp_step`, `+cmp_offset_mv` |

The node equations, with S the share switch (closed from `share_delay` after share rises, while
share_en is high, until `share_delay` after it falls) and H the hold switches:

    (Cs + W C_w) dv_pump/dt = i_pump + i_dad + S (v_filt − v_pump)/R_on
    C2 dv_filt/dt = −S (v_filt − v_pump)/R_on − (v_filt − v_zero)/R1 − (v_filt − v_ctrl)/R3 + H (v_mid − v_filt)/R_hf
    C1 dv_zero/dt = (v_filt − v_zero)/R1 + H (v_mid − v_zero)/R_hz
    C3 dv_ctrl/dt = (v_filt − v_ctrl)/R3 + H (v_mid − v_ctrl)/R_hc

During hold the pump node is reset to vmid through the share switch, as in the `lpf` block.

W is the DAD window. Behind the DAD's pump switches sit the array nodes, the unit tails that the
codes steer onto them and the offset source's drain, about 0.5 to 0.6 pF in all. While the window
is open these nodes are part of the pump node and follow its swing. When it closes they go back
to dump, which the dump servo holds at the resting pump node, and take with them the charge of
the swing they followed. So a pulse of charge Q inside the window leaves only Q·Cs/(Cs + C_w) on
Cs. With C_w = 0.6 pF and Cs = 2.7 pF that is 18% of every detector and DAD charge, which shows
as a slower first response to a phase step and as 18% less loop gain in the linear loop
(`model/noise.py` scales Icp/Cs the same way). The switches also inject a fixed charge at each
edge of the window, Q_open while the internal nodes are attached and Q_close after they have
left, whatever the swing.

The unit mismatch follows the arrays' structure. Bit b of array a holds 2^b unit cells, each with
its own error of σ (1% in the cancellation row), so the bit's error is drawn as a single normal
value of σ·√(2^b) units, with one unit I_a(63)/63. ε_a(d) is the sum over the set bits of d. The
draw is fixed by `+seed` (splitmix64 into xorshift64*, Box-Muller), so a seed gives the same
arrays in every simulator. G(g) is the measured gain table, or (48 + g)/64 where it is missing.

The divider takes its word on p at the edge that starts a cycle and counts it one cycle later, so
the period from edge j to j + 1 runs at the word that p held at edge j − 1. A word below 4 appears
only before the logic's first clock, and it is replaced by the start modulus (20 from a cold start,
NINT from a preset start), as the settling run's divider does.

## Parameter file

One record a line, the key first, SI units, `#` starting a comment. Tables repeat their key.
The noise budget's keys (`isf`, `ring_noise`, `feed_gain`, `feed_noise`, `pump_noise`, `pump_on`,
`dad_noise`, `ref_jitter`, `divider_jitter`) are skipped, and any other unknown key stops the run.

| Key | Fields | Measurement |
|---|---|---|
| `osc` | band, vctrl, frequency | the ring loaded by `mmd` and `outbuf`, every band over 0.55 to 1.25 V |
| `pump`, `pump_sample` | (seed,) code, v(pump), up current, down current | the pump's `.op` sweep for every updn code, nominal and ten mismatch seeds |
| `dad` | array, code, current | each array's charge per code through a real 5-period window, divided by the window |
| `dad_offset`, `dad_gain` | current; code, scale | the offset source in the same run; the gain DAC against code 16 |
| `cmp_offset`, `cmp_step` | volts | the comparator's threshold at ofs 16 and its step |
| `cs`, `r1`, `c1`, `c2`, `r3`, `c3`, `share_ron` | value | the `lpf` block's port admittances and switch current at the corner |
| `hold_ron` | node, ohms | the hold switches of `filt`, `zero` and `vctrl` |
| `share_delay`, `divider_delay` | seconds | share rising to the switch closing; an oscillator edge to div, win and share |
| `qres` | q, charge | the `qsweep` bench's residual after its fit of the gain and the abs(q) term |
| `window_cap`, `window_charge` | farads; opening and closing charge | the DAD alone at the lock voltage with the q = 0 codes and a real window, the pump node held by a source (`benches/swing.py`) |
| `vmid`, `pfd_reset_delay` | value | the bias block's vmid and the detector's reset path |

The window deck (`benches/swing.py`, called by the characterization with its `Bench` and the
617.28 MHz lock voltage) holds the pump node with a source and opens one 5-period window through a
kit buffer, with the codes of q = 0 (31, 32, 32, 31) and gain 16. In five runs the node steps by
−100, −50, 0, 50 and 100 mV over 1 ns in the middle of the window and comes back 2 ns after the
close, and in three more the same steps are made with the window shut. The charge into the node
from 0.5 ns before the opening to 1.5 ns after the close is fitted against the step in each set.
Every capacitance on the node makes that slope negative, and the shut window's slope is the
node's own part, which Cs already holds, so C_w is the shut slope less the open one. The run
without a step gives the edge charges, net of the DAD's DC currents with the window open and
shut: Q_open up to 1.5 ns after the opening and Q_close the rest. The node is held until 2 ns
after the close because the DAD's switches follow win through five gates and finish about
0.8 ns after it falls. At tt this gives C_w = 0.595 pF, Q_open = 11.5 fC and Q_close = −8.0 fC,
and C_w reads 0.65 pF for the falling steps and 0.54 pF for the rising ones.

Where the file has no `hold_ron`, `share_delay` or `divider_delay`, the values that the blocks are
sized for stand in (hold switches 2 kΩ at `filt`, 1 kΩ at `zero` and 5 kΩ at `vctrl`, both delays
0.2 ns), and each run prints a note saying so. The characterization measures all three. Its
`hold_ron` is each node's conductance to vmid with the filter held, so the output resistance of
the bias block's vmid follower (about 2 kΩ, common to the three switches) is split among the nodes,
most of it to `zero`. The model then holds each node through its own resistor to a fixed vmid, so
it does not show vmid itself moving while C1 charges after a cold start. A parameter file without
`window_cap` and `window_charge` stops the model and the linear loop.

Until the characterization's file is in use, `tests/cases/model_params_tt.txt` holds tt values
entered by hand: the oscillator curves of the `vco` bench table in `tests/cases/vco_tuning_tt.txt`,
a 93.5 µA pump with 1% droop over 0.7 V, ideal arrays at Icp/320 a code, the values in the
comments of the `lpf` block (Cs 2.5 pF with its parasitics, share switch 200 Ω, R1 2.8 kΩ,
C1 285 pF, C2 2.9 pF, R3 10 kΩ, C3 1.1 pF), and no residual curve.

## Top and plusargs

`pll_model` (`model/pll_model.sv`, files in `model/model.f`) instantiates `pll_ctrl` and the block
models. The logic's own testbench drives it like the chip: reset, the register bus on the
reference clock, and the status outputs.

| Port | Direction | Meaning |
|---|---|---|
| rst_n | in | reset of the logic, active low |
| ref_clk | out | 50 MHz reference |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register bus, sampled on the rising reference edge |
| reg_rdata[7:0] | out | register read data |
| locked, lol | out | status from the logic |
| vctrl | out, real | control voltage, updated at every reference edge |
| phase_error | out, real | divider minus reference edge of the last paired cycle (s) |

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | required | parameter file of the corner |
| `+seed=N`, `+mismatch_pct=X` | 1, 0 | unit-element mismatch draw and its sigma |
| `+pump_sample=N` | 0 | pump curves of mismatch sample N (0 is nominal) |
| `+osc_scale=X`, `+osc_scale_us=T` | 1, 0 | oscillator frequency scale, applied from T onwards |
| `+ref_stop_us=X` | never | the reference stops at this time |
| `+cmp_offset_mv=X` | 0 | comparator offset added to the measured one |
| `+dad_gain_scale=X` | 1 | scale of every DAD current |
| `+record=FILE`, `+record_from_us=X` | none, 0 | per-cycle record |
| `+stop_us=X` | 100 | end of the run |
| `+preset`, `+preset_band`, `+preset_vctrl`, `+preset_gain`, `+preset_updn`, `+preset_dad`, `+nint`, `+frac`, `+step_ns` | 4, 0.9 V, 16, 16, 1, 12, 362388, 2 | preset start (below) |

The record has one line a reference cycle, written once the next reference edge has come, with
these columns: `time` (the reference edge, s), `phase_error` (t_div − t_ref, NaN for a slip),
`q` (the logic's q of that window in VCO periods, positive for an early divider edge), `gain`,
`band`, `vctrl`, `vco_error` and `locked`. `vco_error` is the oscillator's own excess phase in
seconds, (φ − N·fref·t)/(N·fref), with N as written on the bus. It carries an arbitrary constant
and needs no q, so it stays right with the DAD off, where the codes are frozen and q reads 0.

The preset start is the transistor loop's: the div-domain logic `pll_div` runs alone, the
reference-domain outputs are held (band, gain, updn, ofs 16, detector on, share on, hold
off), all filter nodes start at `+preset_vctrl`, the logic leaves reset 1 ns after div first falls,
and the reference runs free from `+step_ns` after the divider's first edge. The logic gets one
clock edge in reset at time zero, so the first window carries the reset codes of q = 0 (63, 0, 0,
63), as the transistor loop's logic does after the divider's power-up periods.

## Cases and figures

`model/run.py --params FILE [--out DIR] [--jobs N]` runs the corner's cases with the built binary
and prints the figures. It builds nothing, and it exits non-zero when a run fails or cannot be
measured. The analysis is in `pllmeas/spectrum.py` and `pllmeas/modelrun.py`.

| Figure | Case | Measure |
|---|---|---|
| `lock_us` | cold start at 530.0, 617.28 and 799.9 MHz, one value each | enable write to locked, provided the mean phase error of the 32 cycles before lies within 0.5 ns, otherwise the run's stop time |
| `trim_us` | the 617.28 MHz cold start | locked to trim_done |
| `cancel_db` | 617.28 and 500.1 MHz, one value each | in-band variance of `vco_error`, 10 kHz to 2 MHz, with the DAD off against on after trim, worst of seeds 1 to 10 at 1% unit mismatch |
| `ref_spur_dbc` | 650.05 MHz after trim | largest sideband at 1 to 3 times fref |
| `frac_spur_dbc` | 650.05 MHz after trim | largest sideband at the harmonics of the fractional offset (50.02 kHz) up to 2 MHz |
| `step_250ns_ns`, `step_500ns_ns`, `step_1000ns_ns` | preset start at 617.28 MHz, divider 2 ns early | mean phase error of the cycles within 80 ns of each time after the first reference edge |

The DAD-off run has dad_en and trim_en cleared and is measured from 4 µs after lock, the DAD-on
runs from 4 µs after trim_done. Each takes 8192 cycles, whose density is estimated with Hann
segments of 2048 cycles overlapping by half. The band edges take the part of a bin that lies
inside them, so the 10 kHz edge falls in the first bin above DC (24.4 kHz wide) and the lowest
12 kHz are lost with the removed mean. The pump curves are those of the mismatch sample whose best
updn code leaves the largest up/down error, or the nominal ones where the file has no samples.

The reference spur is taken from Fourier sums of the oscillator's frequency deviation from N·fref
at k·fref (k = 1 to 3), which `loop_analog` accumulates over whole reference periods of 100 µs.
A deviation of peak Δf_k gives a modulation index Δf_k/(k·fref) and sidebands of half that.
Because the substeps are unequal, each substep's weight is the exact integral of the harmonic over
it. The fractional spur is the Hann-weighted projection of `vco_error`, turned into phase at the
carrier, onto each harmonic of the offset.

`run.phase_step(params, folder, band, vctrl)` runs the preset start alone with the transistor
run's band and control voltage, and returns the times and errors that
`pllmeas.loop.model_error_pct` compares with the settling run.

## Results with the hand-entered tt parameters

These figures come from `python3 model/run.py --params tests/cases/model_params_tt.txt` on the tree
of this step, with the logic as it stood. They check the model, not the corner, because the
parameters are not measured.

| Figure | Value |
|---|---|
| lock_us (530.0, 617.28, 799.9 MHz) | 12.80, 12.80, 12.80 |
| trim_us | 3.42 |
| cancel_db (617.28, 500.1 MHz) | 15.9, 13.8 (means 16.1 and 14.0 over the ten seeds) |
| in-band time error, DAD off (617.28, 500.1 MHz) | 3.64 ps, 4.86 ps rms |
| ref_spur_dbc | −115.4 |
| frac_spur_dbc | −77.3 |
| step mean error at 0.25, 0.5, 1 µs | −1.69, 0.63, 0.56 ns |
| CPU time of all cases | 52 s on one core |

As a check of the model, the preset start at 617.28 MHz (gain 16, no trim) gives 31.7 dB of
cancellation with ideal arrays and a pump whose up and down currents are equal at every voltage,
which is about the 6-bit truncation's share of the budget. With the hand-entered pump's droop
(−0.16% up/down error at the lock point, updn 16) and 1% unit mismatch it gives 22.8 dB, and with
updn 15 (−0.41%) 16.5 dB. The cold starts end at updn 15. The comparator's offset search leaves
its threshold 0.5 mV low (ofs 15, because both inputs sit exactly at vmid), and one updn step
moves the forced pulse's result by only 0.94 mV on Cs, so the up/down search rounds one code low.
The pump's up/down error, not the arrays, thus sets these figures.

The fractional spur of this run is no real tone. Halfway between the harmonics of the offset the
same projection reads −78.3 dBc, so −77.3 dBc is the floor that the residual quantization noise
sets in a 100 µs record, and the spur lies at or below it.

## Results from the model bench

These come from `signoff sim signoff/pll.toml model --corner CORNER` on the schematic, with the
filter refitted (R1 3.07 kΩ, C1 260 pF) and the low-threshold hold switches. They were taken before the pump's four-unit replica, the stiffer vmid follower and the 30 ns
forced pulse went in, and the README gives the figures of the CI run on the final circuits. Each corner's
characterization wrote the parameter file that the model ran on.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us (530.0, 617.28, 799.9 MHz) | 13.10, 13.08, 12.92 | 13.40, 13.34, 13.18 | 13.26, 12.80, 12.80 |
| trim_us | 3.42 | 3.42 | 3.42 |
| cancel_db (617.28, 500.1 MHz) | 5.0, 1.8 | 3.2, 0.07 | 4.9, 1.8 |
| in-band time error, DAD off (617.28, 500.1 MHz) | 4.15, 5.26 ps rms | 4.18, 5.18 ps rms | 4.11, 5.37 ps rms |
| ref_spur_dbc, frac_spur_dbc | −114.3, −39.85 | −101.9, −38.9 | −117.7, −39.71 |
| step mean error at 0.25, 0.5, 1 µs | −1.40, 0.67, 0.48 ns | −1.75, 0.67, 0.54 ns | −1.18, 0.68, 0.39 ns |
| CPU time of the model's cases | 61 s | 66 s | 69 s |

One effect now takes the cancellation away. The q sweep leaves a residual that changes sign
between q = −0.25 and +0.25 by 3.4 fC, about 2% of Icp·T, and falls off outward. That is a sign(q)
charge left over by the fit of the gain and the abs(q) term, so it is unshaped and the trim cannot
remove it. It comes from the detector and the pump (the model failure notes give the split). Runs
of the model on the tt file of that bench, with the curve scaled, show how much of it can stay:

| `qres` in the tt file | cancel_db (617.28, 500.1 MHz) |
|---|---|
| as measured | 5.0, 1.8 |
| halved | 10.4, 7.5 |
| a quarter | 15.0, 12.4 |
| none | 19.4, 18.0 |

The hold still sets the searches' result at ss. After a cold start from 0 V the filter
rises towards vmid while the comparator offset search decides, and the pump node, reset to `filt`
at every share, lags it by one cycle of that slew. At tt the 617.28 MHz cold start ends at ofs 15
and updn 14 with the nominal pump, one code from a hold of 300 Ω or less, which is the searches'
own resolution. At ss it ends at ofs 7 (about 4 mV low). The three switches share the vmid
follower's output resistance, which sets C1's settling, as the filter's failure notes explain.

## What the model leaves out

Device noise is not in the model, because the noise budget adds it from the measured
sensitivities. The switches have no charge injection beyond the window's edge charges and what
`qres` carries, the comparator has no kickback, and nothing leaks. The logic runs with zero
delay, and the DAD's switches follow win at once. In the transistors they close about 0.8 ns
after win falls, so a code step that comes sooner kicks the pump node (about 20 fC for a step of
the top bits at tt), and the model does not show that.
