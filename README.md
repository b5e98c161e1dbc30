# alder-tick: fractional-N clock synthesizer on SKY130

alder-tick is a charge-pump PLL that clocks the sampling stage of a mixed-signal chip's data
converter at any rate from 500 to 800 MHz, set from a 50 MHz crystal. It runs at 1.8 V ±5% from
−40 to 125 °C. A four-stage ring oscillator with a 3-bit band bank runs directly at the output rate,
a multi-modulus divider is dithered by a MASH-111 modulator, and the modulator's third-stage
residue drives a second-order binary-weighted D/A differentiator (DAD) that returns the quantization
charge at the pump node. The pump and the DAD charge a small sampling capacitor, which is shared
with the loop filter once a reference cycle after every pulse has ended, so the filter sees only
each cycle's net charge. The loop bandwidth can then stay near 2 MHz without the modulator's noise
turning into sampling jitter. The loop calibrates itself: a comparator on the sampling capacitor
trims its own offset, the pump's up/down balance and the DAD's gain. Circuits are hand-written
SPICE for ngspice 45, and the logic is synthesisable SystemVerilog on sky130_fd_sc_hd,
co-simulated through d_cosim with Verilator.

```
 ref ──► pfd ──up/dn──► cp ──► pump (Cs) ──share──► filt ──► lpf ──► vctrl ──► vco ──outp/outn──► outbuf ──► clk_out (50 fF)
          ▲ en force     ▲ updn  ▲    │                 │                          │ band[2:0]
          │                     dad   └──► trimcmp ◄────┘                          ▼
          │                      ▲ win        │ cmpq                              mmd ◄── p[4:0]
          └──────── div ◄────────┴────────────┼──────────────────────────────────  │ win, share
                                              ▼                                    ▼
                 pll_ctrl (SystemVerilog): MASH-111, DAD codes, sequencer, band search,
                 offset, up/down and gain trims, lock detection, watchdog, registers
```

## Results

Every figure below comes from the CI run of 2026-12-22 on a clean clone of commit ce66090
(`.ci/run`, `signoff run signoff/pll.toml`), on the schematic with junction areas and estimated wire
loads. No block is drawn yet. The run ended SIGNOFF OPEN: every row that failed stands in
`signoff/pending` with its figure, and both planted faults were caught. The commits after it change
only the pending list, the documents, the plots, comments, test tolerances, the layout of the linear
loop's readers of the feed's response and the stand-in for R3 in five oscillator and divider
benches, 8.6 instead of 10 kΩ ahead of a control voltage held at DC. The last full run, `.ci/run` on
a clean clone of 9a8f542, ended SIGNOFF OPEN with both faults caught and gave every figure in the
table below to the digits shown. The worst value over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
high R and C) and ff (1.89 V, −40 °C, low R and C) is given with the corner or sample where it
occurred. The oscillator is also run at ss, −40 °C and at ff, 125 °C with both supply ends, the
crossings where its range binds. Model figures come from the loop model with the blocks
characterized at that corner, and jitter is an estimate from simulated sensitivities and device
noise.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 336.7 MHz | ff | `vco` bench, transistors | met |
| vco_fmax | ≥ 800 MHz | 971.1 MHz | ss | `vco` bench, transistors | met |
| band_overlap | ≥ 3% | 16.0% | ss | `vco` bench, transistors | met |
| vco_fmax_cold (own) | ≥ 800 MHz | 835.0 MHz (854.0 at 1.89 V) | ss, −40 °C, 1.71 V | `vco` bench, transistors | met |
| vco_fmin_hot (own) | ≤ 500 MHz | 465.8 MHz (456.4 at 1.71 V) | ff, 125 °C, 1.89 V | `vco` bench, transistors | met |
| band_overlap_cold, band_overlap_hot (own) | ≥ 3% | 37.7%, 15.5% | ss, −40 °C, 1.71 V and ff, 125 °C, 1.89 V | `vco` bench, transistors | met |
| divider_moduli | 0 miscounts | 0 | tt, ss, ff | `mmd` bench, ring at its top frequency | met |
| duty_cycle | 47 to 53% | 51.14% (range 49.10 to 51.14) | ss sample 3 | `outbuf` bench, 10 seeds a corner | met |
| static_phase_error | ≤ 150 ps | 156.1 ps (tt sample 5 155.9, others at most 143.0) | ff sample 4 | `spe` bench, 10 seeds a corner; the second reference cycle's read, taken while the charge at the pump node still rings, not the settled error (`spe_settling` in the pending list) | missed, listed |
| power | ≤ 22 mW | | | bench not built yet | listed |
| lock_time | ≤ 20 µs | 13.34 µs | ss | model, cold start, band search included | met |
| trim_time | ≤ 40 µs | 4.72 µs (tt and ff 3.42) | ss | model, lock to trim_done | met |
| bandwidth | 1.5 to 2.5 MHz | 1.557 to 2.402 MHz | ff, ss | model, linear loop with the share pole, the DAD's switched nodes and the tuning path's measured lag | met |
| phase_margin | ≥ 55° | 57.43° | ss | model, linear loop with the share pole, the DAD's switched nodes and the tuning path's measured lag | met |
| jitter | ≤ 15 ps rms | 12.51 ps | ss | model, noise budget with the worst seed's quantization (estimate) | met |
| cancellation | ≥ 12 dB | −4.61 dB (range −4.61 to 1.70) | ff, 500.1 MHz | model, ten seeds with 1% unit mismatch | missed, listed |
| ref_spur (stretch) | ≤ −40 dBc | −86.4 dBc | ff | model | met |
| frac_spur (stretch) | ≤ −40 dBc | −33.4 dBc (tt −35.5, ss −36.1) | ff | model | missed, printed only |
| lock_tt, lock_corners | locked | 1 at every corner (mean error of the last 32 cycles +26, −13 and −26 ps at tt, ss, ff, no slip) | | `loop`, settling run (two-run form) | met |
| loop_count | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| loop_correction | 1 | 1 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| model_agreement | ≤ 20% | 14.2% (tt 6.4, ff 13.2) | ss | `loop`, model against the settling run on a 2 ns step | met |
| logic_bench, logic_cases, reset_test | 0, ≥ 6, 0 | 0 failures, 17 cases, 0 unknowns | | `logic`, Verilator bench around the model, Icarus reset test | met |
| flow rows (ref_period to logic_power) | | | | the OpenROAD flow script is not built yet | listed |
| pump_matching (own) | ±0.3% | −0.145% | ff | `cp` bench after the trim search, nominal devices | met |
| pump_matching_mismatch (own) | ±0.3% | −0.331% (29 of 30 seeds within) | ss sample 7 | `cp` bench after the trim search, 10 seeds a corner | missed, listed |
| dad_pair_matching (own) | ≤ 0.5% | 1.13% (13 of 30 seeds over) | ss sample 5 | `dad` bench, 10 seeds a corner | missed, listed |
| dad_code_hold (own) | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| share_clearance (own) | ≥ 0.5 ns | 0.664 ns | ss | `loop`, settling run after lock | met |
| vco_startup (own) | 0 failures | 0 | tt, ss, ff | `vco_startup` bench, supply ramp and every band switch | met |

The ring's fixed current is the sum of the bias unit and a threshold reference inside the
oscillator's feed. The bias unit's current rises steeply with temperature and the ring's
thresholds rise in the cold, so with the unit alone the top band reached only 657 MHz at ss and
−40 °C. With about 8 µA of the 18 µA in the feed's diode from the reference, the top band reaches
844 MHz there and the bottom band stays at 463 MHz at ff and 125 °C. The pump still follows the
bias unit, so the loop gain no longer moves as a ratio of like parts. The reference's share was
chosen where Icp·R1·Kvco/f at a lock point stays within about 6% over the three corners, and the
filter was refitted (R1 3.45 kΩ, C1 244 pF).

The bandwidth and phase margin come from the model's linear loop, which carries the tuning path's
own pole from an AC run of the oscillator's feed at each corner: a tuning lag of 1.1 to 4.7 ns,
longest at the bottom of the window at ss (model bench, CI run of ce66090, schematic). The row
`model_agreement` compares the model's time-domain run with the `loop` bench's settling run, whose
oscillator is behavioural and, like the model's, follows vctrl at once. Agreement of the model with
the transistor loop is therefore not shown.

The DAD's switched sources hold 0.52 to 0.60 pF behind the pump switches. While a window is open
these nodes are part of the pump node, and when it closes they return to the dump level with the
swing they followed, so about 18% of each pulse's charge never reaches Cs. The model carries that
term, measured at each corner by a window deck.

Cancellation is the open problem. The detector and pump leave a charge step of about 3 to 4 fC
between pulses led by up and pulses led by dn, because the lagging side's pulse lasts only the
detector's reset time and its switch chain does not finish, and no gain trim removes that step.
Three attempts are recorded in the model failure notes. The third, a longer reset with faster
switch edges on a copy of the detector, cut the step to about 0.4 fC and gave 11.0 to 16.4 dB, but
raised the static phase error at tt to 236 to 315 ps, so it was not taken. The DAD's codes also
change about 0.7 ns after `div` falls, close to the 0.8 ns the DAD's pump switches take to open
after `win` falls at ss, and its window charge remembers the previous window through the dump
node. Both are listed.

![Lock transient at typical](doc/img/lock_tt.png)

The lock transient is the settling run of the `loop` bench at tt in the CI run of ce66090, the run
that `make lock` makes.

![Tuning curves at typical](doc/img/vco_tuning.png)

The tuning curves are the `vco` bench at tt in the CI run of ce66090 (the same bench that
`make plots` runs), five control voltages a band.

## CPU time

The CI run of ce66090 on this 8-core host took 1,413 s of wall time and 6,984 s of CPU (6,867 s
user and 117 s system), 116 core-minutes, within the 60-minute wall limit and the aim of 200
core-minutes. The last full run, of 9a8f542 on the same host, took 1,372 s and 7,119 s of CPU
(7,000 s user and 119 s system), 119 core-minutes; the per-bench minutes below are from the run of
ce66090. The host is faster than the one of the CI run of d93ac3e, which took 3,878 s and 343
core-minutes: the model bench's characterization, the same decks but for a 0.4 s AC run, took 4.5
to 5.6 CPU minutes here against 13.2 to 15.7 there. On that host this run would need about 330
core-minutes, about 165 minutes on 2 cores, over the 120 that CI has, so `ci_cpu` stays listed.
The main checks took about 1,000 s and the two planted faults 410 s, most of it the filter fault's
rerun of the model bench at three corners. The benches took these minutes, from each run folder's
first and last file (so they include waiting for a core), except the `loop` and `model` benches,
which print their own CPU time:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| `loop` | 3 | 8.8 to 11.8 of CPU (characterization 2.9 to 3.7, ten transistor cycles 2.2 to 3.6, settling 3.8 to 4.5) | 30 |
| `model` | 3 | 5.0 to 6.1 of CPU (characterization 4.5 to 5.6) | 17 |
| `model`, filter fault | 3 | 5.3 to 6.8 (folder times) | 18 |
| `spe` | 30 | 0.4 to 0.6 | 13 |
| `vco` | 7 | 0.9 to 2.5 | 11 |
| `mmd` | 3 | 1.5 to 2.4 | 6 |
| `dad` | 30 | 0.2 to 0.3 | 7 |
| `outbuf` | 30 | 0.1 to 0.4 | 7 |
| `cp` | 33 | 0.1 | 3 |
| `vco_startup` | 3 | 0.6 to 1.3 | 3 |
| `logic` | 1 | 0.2 | 0.2 |

What is left to cut is the settling run, the model bench's characterization, which the fault runs
twice, and the 30 runs of `spe`.

## Power-up, lock and temperature

Start-up is shown for a supply ramp of 1 µs (`vco_startup` bench). The bypass that lets the ring's
current settle quickly at power-up, past its feed filter (about 1 MΩ into 20 pF and the fixed
mirror's gates, tens of microseconds), is timed from the supply alone: a weak pull-up charges its
power-on node from the supply. With a slower ramp, 100 µs for instance, that node follows the
supply, the bypass opens before the ramp has ended, and the ring's current then settles through the
filter, so it is still far from its final value tens of microseconds after the ramp. A band search
made then picks a band that the ring leaves as its current settles. The enabling write must
therefore wait until the ring's current has settled, or the supply must ramp that fast. This follows
from the circuit; no bench has run a slow ramp yet, so the wait has no figure.

The enabling write starts the sequence and lock detection of the logic document (Start-up
sequence; Lock and loss of lock). The band that its search picks holds the channel only near the
temperature at which the search ran: after a large change of temperature the logic sets lol and
steps the band, taking the output off its channel, so the sequence is to be restarted then (CTRL's
restart bit with enable high).

## Using it

| Command | What it does |
|---|---|
| `make lock` | closes the loop at typical at 617.28 MHz and writes the lock transient to `doc/img/lock_tt.png` (the `loop` bench at tt, about 10 minutes of one core on the host of the CI run of ce66090) |
| `make test` | builds the co-simulation libraries and the model, runs the logic testbenches and pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make model` | builds the loop model (`build/model/Vmodel_bench`) around the real logic |
| `make loop-full` | the whole transistor loop for 160 reference cycles at one corner (`CORNER=tt`), kept out of CI for its run time |
| `make dev-loop` | the behavioural loop around the div-domain logic, a design aid with no signed-off figure |

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with `read_slang`,
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs the Python
packages in `requirements.txt` and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll_core.spice`, which only instantiates them |
| `rtl/` | the logic (`pll_ctrl` and its modules), its co-simulation tops, the behavioural divider of the settling run, testbenches |
| `model/` | the real-number loop model around the logic, its case runner and the noise budget |
| `benches/` | ngspice decks, their post scripts, the characterization and the command benches `loop.py` and `model.py` |
| `pllmeas/` | measurement code that turns waveforms and model records into figures, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, failure notes and plots |
| `dev/` | design aids that give no signed-off figure |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
