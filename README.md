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

RESULTS_TABLE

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
