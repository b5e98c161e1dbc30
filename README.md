# alder-tick: fractional-N clock synthesizer on SKY130

alder-tick is a charge-pump PLL that clocks the sampling stage of a mixed-signal chip's data
converter at any rate from 500 to 800 MHz, set from a 50 MHz crystal. It runs at 1.8 V ±5% from
−40 to 125 °C. A four-stage ring oscillator with a 3-bit band bank runs directly at the output rate,
a multi-modulus divider is dithered by a MASH-111 modulator, and the modulator's third-stage
residue drives a second-order binary-weighted D/A differentiator (DAD) that returns the quantization
charge at the pump node. The loop bandwidth can then stay near 2 MHz without the modulator's noise
turning into sampling jitter. Circuits are hand-written SPICE for ngspice 45, and the logic is
synthesisable SystemVerilog on sky130_fd_sc_hd, co-simulated through d_cosim with Verilator.

```
 ref ──► pfd ──up/dn──► cp ──► pump ──► lpf ──► vctrl ──► vco ──outp/outn──► outbuf ──► clk_out (50 fF)
          ▲                     ▲    │                     │ b[2:0]
          │                    dad   └──► trimcmp          ▼
          │                     ▲ win        │ q          mmd ◄── p[4:0]
          └──────── div ◄───────┴────────────┼───────────  │
                                             ▼             ▼
                  pll_div (SystemVerilog): MASH-111, DAD codes and pair swap, modulus register
```

## Results

Every figure below comes from the CI run of 2026-12-20 on a clean clone of commit be8dabe (`.ci/run`,
`signoff run signoff/pll.toml`, verdict SIGNOFF OPEN), on the schematic with junction areas and estimated wire
loads. No block is drawn yet. The worst value over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R
and C) and ff (1.89 V, −40 °C, low R and C) is given, with the corner or sample where it occurred.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 326.6 MHz | ff | `vco` bench, transistors |
| vco_fmax | ≥ 800 MHz | 1031.9 MHz | ss | `vco` bench, transistors |
| band_overlap | ≥ 3% | 7.7% | ss | `vco` bench, transistors |
| divider_moduli | 0 miscounts | 0 | all | `mmd` bench, ring at its top frequency |
| duty_cycle | 47 to 53% | 49.05% (range 49.05 to 50.89) | ff sample 9 | `outbuf` bench, 10 seeds a corner |
| static_phase_error | ≤ 150 ps | 79.0 ps | ss sample 4 | `spe` bench, 10 seeds a corner |
| power | ≤ 22 mW | pending | | bench not built yet |
| lock_tt | locked | 1 | tt | `loop`, settling run (two-run form) |
| lock_corners | locked | 1 | tt, ss, ff | `loop`, settling run (two-run form) |
| loop_count | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors |
| loop_correction | 1 | 1 | tt, ss, ff | `loop`, ten reference cycles on transistors |
| model_agreement | ≤ 20% | pending | | the loop model is not built yet |
| lock_time, trim_time, bandwidth, phase_margin, jitter, cancellation | | pending | | the loop model and noise budget are not built yet |
| ref_spur, frac_spur (stretch) | ≤ −40 dBc | pending | | the loop model is not built yet |
| logic_bench, logic_cases, reset_test | | pending | | the reference-domain logic is not built yet |
| ref_period to logic_power (flow rows) | | pending | | the OpenROAD flow script is not built yet |
| pump_matching (own) | ±0.3% | 0.21% | ss | `cp` bench, nominal devices |
| pump_matching_mismatch (own) | ±0.3% | −2.70 to +3.29%, missed | tt, 10 seeds | `cp` bench; needs an up/down trim |
| dad_code_hold (own) | 0 | 0 | tt, ss, ff | `loop`, ten reference cycles on transistors |

The settling run locks with a mean time error of the last 32 cycles of 72.0 ps at tt, 52.8 ps at
ss and 43.4 ps at ff, and the last two windows differ by 9.4, −10.0 and 32.1 ps. The oscillator's
gain at the lock point is 0.60, 0.44 and 0.75 per volt of the output frequency, and the pump gives
93.5, 101.5 and 90.9 µA.

![Lock transient at typical](doc/img/lock_tt.png)

![Tuning curves at typical](doc/img/vco_tuning.png)

## CPU time

One time step of the whole loop in transistors (about 850 devices with the logic's kit buffers)
takes about 30 ms on one core here. Ten reference cycles at tt took 14,055 steps and 4.4 minutes
in the CI run, so the whole 160-cycle run needs about 225,000 steps and close to two hours a
corner. A whole run at tt (`make loop-full`, bench as of commit 60c3424, 2026-12-20) was stopped
by the bench's 90-minute limit before it ended, with other simulations sharing the machine, so no
whole-run figure is recorded yet and the limit is now 180 minutes. CI therefore uses the two-run form described in `doc/loop.md`: the settling run took 42,810
steps and 7.1 minutes at tt, and the whole `loop` bench, characterisation included, about
17 minutes a corner. `make loop-full` keeps the whole transistor run as a make target.

The CI run of 2026-12-20 took 1,813 s (30 minutes) of wall time on 8 cores.

## Using it

| Command | What it does |
|---|---|
| `make lock` | closes the loop at typical at 617.28 MHz and writes the lock transient to `doc/img/lock_tt.png` |
| `make test` | runs the logic testbenches and pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make loop-full` | the whole transistor loop for 160 reference cycles at one corner (`CORNER=tt`), kept out of CI for its run time |
| `make dev-loop` | the behavioural loop around the real logic, a design aid with no signed-off figure |

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with `read_slang`,
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs the Python
packages in `requirements.txt` and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll_core.spice`, which only instantiates them |
| `rtl/` | the div-domain logic, its co-simulation tops, the behavioural divider of the settling run, testbenches |
| `benches/` | ngspice decks, their post scripts and the closed-loop bench `loop.py` |
| `pllmeas/` | measurement code that turns waveforms into figures, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, failure notes and plots |
| `dev/` | design aids that give no signed-off figure |
