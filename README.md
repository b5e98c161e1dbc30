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

Every figure below comes from the CI run of 2026-12-20 on a clean clone of commit a16b1c2
(`.ci/run`, `signoff run signoff/pll.toml`), on the schematic with junction areas and estimated
wire loads. No block is drawn yet. That run's verdict was SIGNOFF FAIL, because `static_phase_error`,
`model_agreement` and `dad_pair_matching` failed before they were listed. The pending list now
holds every row that failed there, with its figure, and a planted circuit fault that the run also
carried has since been taken out of CI for its run time. No circuit, bench or model changed after
that run. The worst
value over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and
C) is given with the corner or sample where it occurred. Model figures come from the loop model
with the blocks characterized at that corner, and jitter is an estimate from simulated
sensitivities and device noise.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 276.1 MHz | ff | `vco` bench, transistors | met |
| vco_fmax | ≥ 800 MHz | 914.2 MHz | ss | `vco` bench, transistors | met |
| band_overlap | ≥ 3% | 7.77% | ss | `vco` bench, transistors | met |
| divider_moduli | 0 miscounts | 0 | tt, ss, ff | `mmd` bench, ring at its top frequency | met |
| duty_cycle | 47 to 53% | 49.37% (range 49.37 to 50.26) | ff sample 5 | `outbuf` bench, 10 seeds a corner | met |
| static_phase_error | ≤ 150 ps | 152.7 ps, and 5 samples unsettled | ff sample 1 | `spe` bench, 10 seeds a corner (tt 138.9, ss 129.9 ps) | missed, listed |
| power | ≤ 22 mW | | | bench not built yet | listed |
| lock_time | ≤ 20 µs | 13.46 µs | ss, 530.0 MHz | model, cold start | met |
| trim_time | ≤ 40 µs | 4.06 µs | ff | model, lock to trim_done at 617.28 MHz | met |
| bandwidth | 1.5 to 2.5 MHz | 1.458 MHz | ss, window top | model, linear loop with the share pole | missed, listed |
| phase_margin | ≥ 55° | 61.17° | ff, bottom of the window | model, linear loop with the share pole | met |
| jitter | ≤ 15 ps rms | 11.26 ps | ss, 500.1 MHz | model, noise budget with the worst seed's quantization (estimate) | met |
| cancellation | ≥ 12 dB | 0.38 dB (range 0.38 to 5.55) | tt, 500.1 MHz | model, ten seeds with 1% unit mismatch | missed, listed |
| ref_spur (stretch) | ≤ −40 dBc | −97.45 dBc | tt | model, 650.05 MHz | met |
| frac_spur (stretch) | ≤ −40 dBc | −39.85 dBc | tt | model, 650.05 MHz | missed at tt, printed only |
| lock_tt, lock_corners | locked | 1 (mean error of the last 32 cycles −313 ps, no slip) | ff | `loop`, settling run (two-run form) | met |
| loop_count | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| loop_correction | 1 | 1 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| model_agreement | ≤ 20% | 44.9% (tt 38.1, ff 22.5) | ss | `loop`, model against the settling run on a 2 ns step | missed, listed |
| logic_bench, logic_cases, reset_test | 0, ≥ 6, 0 | 0 failures, 17 cases, 0 unknowns | | `logic`, Verilator bench around the model, Icarus reset test | met |
| flow rows (ref_period to logic_power) | | | | the OpenROAD flow script is not built yet | listed |
| pump_matching (own) | ±0.3% | −0.146% | ff | `cp` bench after the trim search, nominal devices | met |
| pump_matching_mismatch (own) | ±0.3% | −0.464% | ff sample 6 | `cp` bench after the trim search, 10 seeds a corner | missed, listed |
| dad_pair_matching (own) | ≤ 0.5% | 0.82% | ss sample 1 | `dad` bench, 3 seeds a corner | missed, listed |
| dad_code_hold (own) | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| share_clearance (own) | ≥ 0.5 ns | 0.681 ns | ss | `loop`, settling run after lock | met |
| vco_startup (own) | 0 failures | 0 (start within 888 ns of the ramp) | tt, ss, ff | `vco_startup` bench, supply ramp and every band switch | met |

The settling run locks at every corner with a mean error over its last 32 cycles of −291, −260
and −313 ps at tt, ss and ff, about twice the static phase error that the `spe` bench measures.
The difference is not explained yet.

The loop locks with the sampled filter at every corner. Cancellation is the open problem: the
pump and the DAD leave a step of about 3 fC between pulses led by up and pulses led by dn, which
no gain trim removes, and the filter's hold switches are too weak for the comparator's offset
search after a cold start. The model's failure notes give both effects with their figures.

![Lock transient at typical](doc/img/lock_tt.png)

![Tuning curves at typical](doc/img/vco_tuning.png)

## CPU time

CI is well over its CPU aim. In the CI run of a16b1c2 on this 8-core machine the benches took
these single-core minutes (from each run folder's first and last file, so the figures include
waiting for a core):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| `loop` | 3 | about 55 (transistors 9 to 13, settling 18.5 to 19.4, characterization and model step about 12, oscillator and pump about 10) | about 165 |
| `spe` | 30 | 3.7 | 112 |
| `dad` | 9 | 8.9 | 80 |
| `cp` | 33 | 1.9 | 64 |
| `model` | 3 | 20.5 | 62 |
| `vco` | 3 | 16.3 | 49 |
| `outbuf` | 30 | 1.3 | 40 |
| `mmd` | 3 | 11.5 | 35 |
| `vco_startup` | 3 | 8 | 24 |
| `logic` | 1 | 0.4 | 0.4 |

The whole run took 6,653 s of wall time on 8 cores and 40,463 s of CPU (40,256 s user and 207 s
system), about 674 core-minutes against an aim of 200. Of the wall time, 5,296 s went to the
`spec` checks and 1,239 s to the two planted faults, of which the circuit fault (rerunning the
model bench at three corners) has since left CI, so the present CI should take about 91 minutes. The whole transistor loop is one time step of about 35 ms (about
850 devices with the logic's kit buffers). Ten reference cycles at tt took 15,792 steps and
11.3 minutes, and the 160-cycle settling run 51,431 steps and 19.4 minutes, so CI keeps the
two-run form. The costs to cut are known: the `dad` and `spe` benches simulate whole windows for
every code and search step where operating points would do, and the `loop` bench characterizes the
blocks a second time for its phase step.

## Using it

| Command | What it does |
|---|---|
| `make lock` | closes the loop at typical at 617.28 MHz and writes the lock transient to `doc/img/lock_tt.png` (the `loop` bench at tt, about 22 minutes of one core) |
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
