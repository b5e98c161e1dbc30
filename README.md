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

Every figure below comes from the CI run of 2026-12-21 on a clean clone of commit d78b753
(`.ci/run`, `signoff run signoff/pll.toml`), on the schematic with junction areas and estimated
wire loads. No block is drawn yet. The run ended SIGNOFF OPEN: every row that failed stands in
`signoff/pending` with its figure. The commit after it (7be78b2) changes only the pending list's wording,
the documents and plots, one comment in the filter, and the planted filter fault that CI does not
run, and its own CI run on a clean clone gave every figure exactly as below, again SIGNOFF OPEN. The worst value over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff
(1.89 V, −40 °C, low R and C) is given with the corner or sample where it occurred. Model figures
come from the loop model with the blocks characterized at that corner, and jitter is an estimate
from simulated sensitivities and device noise.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 276.0 MHz | ff | `vco` bench, transistors | met |
| vco_fmax | ≥ 800 MHz | 913.0 MHz | ss | `vco` bench, transistors | met |
| band_overlap | ≥ 3% | 8.15% | ss | `vco` bench, transistors | met |
| divider_moduli | 0 miscounts | 0 | tt, ss, ff | `mmd` bench, ring at its top frequency | met |
| duty_cycle | 47 to 53% | 49.39% (range 49.39 to 50.29) | ff sample 5 | `outbuf` bench, 10 seeds a corner | met |
| static_phase_error | ≤ 150 ps | 154.3 ps (tt sample 5 152.5, ss at most 129.3) | ff sample 4, 0.55 V | `spe` bench, 10 seeds a corner | missed, listed |
| power | ≤ 22 mW | | | bench not built yet | listed |
| lock_time | ≤ 20 µs | 13.38 µs | ss | model, cold start, band search included | met |
| trim_time | ≤ 40 µs | 7.32 µs (tt and ff 3.42) | ss | model, lock to trim_done | met |
| bandwidth | 1.5 to 2.5 MHz | 1.624 to 2.326 MHz | ss window top, ff | model, linear loop with the share pole | met |
| phase_margin | ≥ 55° | 59.97° | ff | model, linear loop with the share pole | met |
| jitter | ≤ 15 ps rms | 11.71 ps | ss | model, noise budget with the worst seed's quantization (estimate) | met |
| cancellation | ≥ 12 dB | −2.17 dB (range −2.17 to 2.10) | ff, 500.1 MHz | model, ten seeds with 1% unit mismatch | missed, listed |
| ref_spur (stretch) | ≤ −40 dBc | −92.2 dBc | ff | model | met |
| frac_spur (stretch) | ≤ −40 dBc | −35.5 dBc (tt −37.3, ss −38.0) | ff | model | missed, printed only |
| lock_tt, lock_corners | locked | 1 at every corner (mean error of the last 32 cycles −301, −296 and −330 ps at tt, ss, ff, no slip) | | `loop`, settling run (two-run form) | met |
| loop_count | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| loop_correction | 1 | 1 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| model_agreement | ≤ 20% | 49.3% (tt 44.8, ff 32.1) | ss | `loop`, model against the settling run on a 2 ns step | missed, listed |
| logic_bench, logic_cases, reset_test | 0, ≥ 6, 0 | 0 failures, 17 cases, 0 unknowns | | `logic`, Verilator bench around the model, Icarus reset test | met |
| flow rows (ref_period to logic_power) | | | | the OpenROAD flow script is not built yet | listed |
| pump_matching (own) | ±0.3% | −0.145% | ff | `cp` bench after the trim search, nominal devices | met |
| pump_matching_mismatch (own) | ±0.3% | −0.331% (29 of 30 seeds within) | ss sample 7 | `cp` bench after the trim search, 10 seeds a corner | missed, listed |
| dad_pair_matching (own) | ≤ 0.5% | 1.13% (13 of 30 seeds over) | ss sample 5 | `dad` bench, 10 seeds a corner | missed, listed |
| dad_code_hold (own) | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors | met |
| share_clearance (own) | ≥ 0.5 ns | 0.670 ns | ss | `loop`, settling run after lock | met |
| vco_startup (own) | 0 failures | 0 | tt, ss, ff | `vco_startup` bench, supply ramp and every band switch | met |

The settling run locks at every corner about 0.3 ns late. The DAD's switched sources hold about
0.55 pF behind the pump switches, whose charge follows the pump node's swing inside a window and is
returned from the dump node after it, so the transistors lose up to 55 fC a cycle against the
detector's pulse. The model has no such term, and that is most of the `model_agreement` miss (the
loop failure notes give the measurements).

Cancellation is the open problem. The detector and pump leave a charge step of about 4 fC between
pulses led by up and pulses led by dn, because the pump does not finish switching within the
detector's reset pulse, and no gain trim removes it. The model shows that 12 dB needs it below
about 1 fC. The DAD's codes also change about 0.7 ns after `div` falls, close to the 0.8 ns the
DAD's pump switches take to open after `win` falls at ss, and its window charge remembers the
previous window through the dump node. Both are listed.

![Lock transient at typical](doc/img/lock_tt.png)

The lock transient is the settling run of `make lock` on commit d78b753 (the `loop` bench at tt).

![Tuning curves at typical](doc/img/vco_tuning.png)

The tuning curves are the `vco` bench at tt (`make plots`) on commit d78b753, five control voltages a band.

## CPU time

The CI run of d78b753 on this 8-core machine took 2,703 s of wall time and 16,042 s of CPU (15,902 s
user and 140 s system), 267 core-minutes. The run of 7be78b2 took 2,932 s and 17,274 s of CPU (288
core-minutes) for the same figures. That meets the 60-minute wall limit but not the aim of 200
core-minutes, so a 2-core machine would need 135 to 145 minutes. The benches took these
minutes, from each run folder's first and last file (so they include waiting for a core), except
the `loop` bench, which prints its own CPU time:

| Bench | Runs | Minutes a run | Minutes in all | In the CI run of a16b1c2 |
|---|---|---|---|---|
| `loop` | 3 | 21.3 to 28.7 of CPU (characterization 4.1 to 6.2, start 2.3 to 3.6, ten transistor cycles 5.3 to 7.8, settling 9.6 to 11.1) | 73 | about 165 |
| `spe` | 30 | 1.1 to 1.7 | 42 | 112 |
| `model` | 3 | 12.5 to 15.4 | 41 | 62 |
| `mmd` | 3 | 7.6 to 12.7 | 31 | 35 |
| `vco` | 3 | 3.9 to 13.1 | 21 | 49 |
| `dad` | 30 | 0.4 to 1.4 | 19 | 80 (9 runs) |
| `outbuf` | 30 | 0.3 to 0.8 | 14 | 40 |
| `vco_startup` | 3 | 2.7 to 4.4 | 10 | 24 |
| `cp` | 33 | 0.2 to 0.4 | 9 | 64 |
| `logic` | 1 | 0.4 | 0.4 | 0.4 |

The cuts came from simulating less, never from judging less: operating points and slow ramps in
place of DC sweeps in ngspice's HSPICE compatibility mode (which solves every sweep point afresh
with gmin stepping), `alter` in place of `alterparam` and `reset`, a characterization shared by the
loop bench's runs, a line through two or three runs in place of a search, and shorter warm-ups.
What is left is mostly the loop bench's fixed runs (ten transistor cycles and 160 settling
cycles), the oscillator's operating points at ff, which all fall back to true gmin stepping, the
divider's 425-cycle modulus sequence and the model's q sweep.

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
