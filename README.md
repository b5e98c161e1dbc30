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

Every figure below comes from the CI run of 2026-12-21 on a clean clone of commit f8c07b1
(`.ci/run`, `signoff run signoff/pll.toml`), on the schematic with junction areas and estimated
wire loads. No block is drawn yet. The run ended SIGNOFF OPEN: every row that failed stands in
`signoff/pending` with its figure, and both planted faults were caught. The commit after it changes
only the pending list's wording and the documents. The worst value over tt (1.8 V, 27 °C), ss
(1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C) is given with the corner or
sample where it occurred. Model figures come from the loop model with the blocks characterized at
that corner, and jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 276.1 MHz | ff | `vco` bench, transistors | met |
| vco_fmax | ≥ 800 MHz | 913.1 MHz | ss | `vco` bench, transistors | met |
| band_overlap | ≥ 3% | 8.02% | ss | `vco` bench, transistors | met |
| divider_moduli | 0 miscounts | 0 | tt, ss, ff | `mmd` bench, ring at its top frequency | met |
| duty_cycle | 47 to 53% | 49.40% (range 49.40 to 50.31) | ff sample 5 | `outbuf` bench, 10 seeds a corner | met |
| static_phase_error | ≤ 150 ps | 155.4 ps (tt sample 5 154.9, others at most 141.3) | ff sample 4, 0.55 V | `spe` bench, 10 seeds a corner | missed, listed |
| power | ≤ 22 mW | | | bench not built yet | listed |
| lock_time | ≤ 20 µs | 13.46 µs | ss | model, cold start, band search included | met |
| trim_time | ≤ 40 µs | 7.32 µs (tt and ff 3.42) | ss | model, lock to trim_done | met |
| bandwidth | 1.5 to 2.5 MHz | 1.616 to 2.279 MHz | ss window top, ff | model, linear loop with the share pole and the DAD's switched nodes | met |
| phase_margin | ≥ 55° | 58.94° | ss | model, linear loop with the share pole and the DAD's switched nodes | met |
| jitter | ≤ 15 ps rms | 12.40 ps | ss | model, noise budget with the worst seed's quantization (estimate) | met |
| cancellation | ≥ 12 dB | −3.52 dB (range −3.52 to 1.00) | ff, 500.1 MHz | model, ten seeds with 1% unit mismatch | missed, listed |
| ref_spur (stretch) | ≤ −40 dBc | −91.6 dBc | ff | model | met |
| frac_spur (stretch) | ≤ −40 dBc | −34.0 dBc (tt −35.6, ss −36.2) | ff | model | missed, printed only |
| lock_tt, lock_corners | locked | 1 at every corner (mean error of the last 32 cycles +42, −14 and −68 ps at tt, ss, ff, no slip) | | `loop`, settling run (two-run form) | met |
| loop_count | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| loop_correction | 1 | 1 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| model_agreement | ≤ 20% | 19.14% (tt 13.71, ff 12.01) | ss | `loop`, model against the settling run on a 2 ns step | met |
| logic_bench, logic_cases, reset_test | 0, ≥ 6, 0 | 0 failures, 17 cases, 0 unknowns | | `logic`, Verilator bench around the model, Icarus reset test | met |
| flow rows (ref_period to logic_power) | | | | the OpenROAD flow script is not built yet | listed |
| pump_matching (own) | ±0.3% | −0.145% | ff | `cp` bench after the trim search, nominal devices | met |
| pump_matching_mismatch (own) | ±0.3% | −0.331% (29 of 30 seeds within) | ss sample 7 | `cp` bench after the trim search, 10 seeds a corner | missed, listed |
| dad_pair_matching (own) | ≤ 0.5% | 1.13% (13 of 30 seeds over) | ss sample 5 | `dad` bench, 10 seeds a corner | missed, listed |
| dad_code_hold (own) | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| share_clearance (own) | ≥ 0.5 ns | 0.671 ns | ss | `loop`, settling run after lock | met |
| vco_startup (own) | 0 failures | 0 | tt, ss, ff | `vco_startup` bench, supply ramp and every band switch | met |

The DAD's switched sources hold 0.52 to 0.60 pF behind the pump switches. While a window is open
these nodes are part of the pump node, and when it closes they return to the dump level with the
swing they followed, so about 18% of each pulse's charge never reaches Cs. The model now carries
that term, measured at each corner by a window deck, and the filter was refitted for the lower
gain (R1 3.59 kOhm, C1 222 pF). The settling run's codes also get the logic's own clock-to-output
delay, so that they no longer step inside the DAD's 0.8 ns switch delay. With both, the model
follows the transistors within 12 to 19%, and the settling run locks within 68 ps of zero error
(it was about 0.3 ns late).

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

The lock transient is the settling run of the `loop` bench at tt on the tree of commit f8c07b1,
the run that `make lock` makes.

![Tuning curves at typical](doc/img/vco_tuning.png)

The tuning curves are the `vco` bench at tt (`make plots`) on commit d78b753, five control voltages
a band. The bench now times four periods from the second edge instead of the fourth, which moved
the points by 0.07% rms at tt.

## CPU time

The CI run of f8c07b1 on this 8-core machine took 3,686 s of wall time and 17,638 s of CPU
(17,468 s user and 170 s system), 294 core-minutes. That misses both the 60-minute wall limit and
the aim of 200 core-minutes, so a 2-core machine would need about 150 minutes. Both are listed
(`ci_cpu`). The main checks took 2,738 s and the two planted faults 833 s, most of it the filter
fault's rerun of the model bench at three corners. The benches took these minutes, from each run
folder's first and last file (so they include waiting for a core), except the `loop` and `model`
benches, which print their own CPU time:

| Bench | Runs | Minutes a run | Minutes in all | In the CI run of d78b753 |
|---|---|---|---|---|
| `loop` | 3 | 25.2 to 33.9 of CPU (characterization 4.8 to 7.2, ten transistor cycles 6.8 to 9.9, settling 13.6 to 16.8) | 86 | 73 |
| `model` | 3 | 12.0 to 14.6 of CPU (characterization 10.6 to 13.5) | 39 | 41 |
| `model`, filter fault | 3 | about the same | about 40 | not run |
| `spe` | 30 | 1.0 to 1.6 | 40 | 42 |
| `dad` | 30 | 0.6 to 0.9 | 22 | 19 |
| `mmd` | 3 | 5.0 to 7.4 | 18 | 31 |
| `vco` | 3 | 3.7 to 8.5 | 17 | 21 |
| `outbuf` | 30 | 0.3 to 0.7 | 15 | 14 |
| `vco_startup` | 3 | 2.0 to 3.6 | 8 | 10 |
| `cp` | 33 | 0.2 to 0.3 | 7 | 9 |
| `logic` | 1 | 0.5 | 0.5 | 0.4 |

The oscillator, divider, start-up and pump benches and the characterization's q sweep and loaded
oscillator now simulate less: the divider is powered up at the start of each run instead of in the
operating point, which at ff fell back to true gmin stepping, the divider bench runs with a looser
XSPICE truncation tolerance, the q sweep with a tight charge tolerance instead of a fixed 20 ps
step, and periods are timed from the second edge. Those cuts were taken up by the filter fault's
model runs, the window deck, and the loop bench's settling runs, which took 13.6 to 16.8 CPU minutes
for about the same steps as the 9.6 to 11.1 of the run before, on a machine with all eight cores
busy. The loop bench's ff run started 11.5 minutes into the checks and ended at 45.6, so it sets the
wall time. What is left to cut is the settling run (about 220 steps a reference cycle, each switching
event of the transistor front end), the model bench's characterization, which the fault runs twice,
and the 30 runs of `spe`.

## Using it

| Command | What it does |
|---|---|
| `make lock` | closes the loop at typical at 617.28 MHz and writes the lock transient to `doc/img/lock_tt.png` (the `loop` bench at tt, about 25 minutes of one core) |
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
