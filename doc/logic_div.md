# Divider-domain logic

The divider-domain logic (`rtl/pll_div.sv`) runs on the falling edge of `div`. It holds the
MASH-111 modulator that sets the divider modulus and the code generator of the second-order DAD,
which returns the modulator's quantization charge at the pump. It is part of `pll_ctrl`, whose
sequencer holds it in reset until acquisition and whose gain trim sets the DAD gain (see
`doc/logic.md`). With `slow` high the modulus is held at 20 for band search.

## Modulator

`rtl/mash111.sv` is a MASH-111 on a 20-bit fraction, following the MASH structure of "Design and
Analysis of Fractional-N Frequency Synthesizers for Wireless Communications" (section 3.3.4). Each
stage adds the new residue of the stage before, and the carries are recombined as
y = c1 + (1 − z⁻¹)c2 + (1 − z⁻¹)²c3 = frac − (1 − z⁻¹)³e3, so y lies in −3 to +4 and the modulus
is p = nint + y.

Three chained 20-bit adders do not fit the 12 ns divider clock (see `doc/failures/logic.md`), so
each accumulator is cut into four 5-bit segments with registered carries between them. Segment j
works on sample n − j, every register is cleared at its own skew, and y and e3 leave the modulator
together four edges after they enter it. The identity above therefore holds exactly from reset,
with zero history. The fraction must only change while the logic is in reset.

## DAD codes

`rtl/dad_codes.sv` drives four 6-bit sinking arrays from x, the top six bits of e3. Arrays 1 and 2
form x[n] − x[n−1] and arrays 3 and 4 form −(x[n−1] − x[n−2]), as in the second-order DAD of "A
Fractional-N PLL for Multiband (0.8–6 GHz) Communications Using Binary-Weighted D/A Differentiator
and Offset-Frequency Delta-Sigma Modulator" (section II.C). A positive term is sunk as 63 − x, and
the analog offset source returns 126 LSB, so the pump receives q = 126 − (d1 + d2 + d3 + d4) =
x[n] − 2x[n−1] + x[n−2] LSB, one LSB being 1/64 of Icp·Tvco. The module also puts out q itself,
registered with the codes, for the gain trim.

Within each pair the two terms change arrays on every divider cycle:

| Cycle | d1 | d2 | d3 | d4 |
|---|---|---|---|---|
| even | 63 − x[n] | x[n−1] | x[n−1] | 63 − x[n−2] |
| odd | x[n−1] | 63 − x[n] | 63 − x[n−2] | x[n−1] |

An array therefore carries one sample in two consecutive cycles with opposite signs, and its two
codes add to 63. In pair (1, 2) a sample enters as +x[n], in pair (3, 4) as −x[n−1]. With `dad_en`
low the codes are frozen at 63, 0, 0, 63 (zero net charge). They are not swapped then, because
idle swapping would put the arrays' mismatch at half the reference rate.

## Timing and alignment

A modulus written at logic edge k sets the divider period from rising edge k + L to k + L + 1,
where L is the divider's latency (`DIVIDER_LATENCY`, defined as 2 in `rtl/pll_pkg.sv`; the
testbenches also run 1). The modulus of sample n is written
five edges after the sample enters the modulator (`MODULUS_DELAY`). Codes written at edge k are
used in the window around rising edge k + 1. The residue is delayed by L edges on its way to the
DAD, so the charge at divider edge m is

q(m) = −64 · φ(m) + ε,  φ(m) = Σ (modulus − N) over the periods up to edge m, in VCO periods,

with N = nint + frac/2²⁰. A positive q means the divider edge is early by q·Tvco/64. The phase is
counted from the first edge whose following period carries the first sample. The error ε is the
second difference of the truncated part t of e3, with t in [0, 2¹⁴ − 1] units of 2⁻²⁰, so
|ε| ≤ 2(2¹⁴ − 1)/2¹⁴ LSB, just under 2 LSB (1/32 of a VCO period).

After reset the modulus stays at nint for the reset edges and the five edges of the pipeline fill,
and the DAD delivers zero net charge over them. The divider edge drifts early by frac·Tvco in each
of those periods (2.8 ns over the fill alone at 617.28 MHz), a constant that the loop takes out.

## Co-simulation

`rtl/cosim_div.v` wraps `pll_div` for ngspice's d_cosim. `ngspice vlnggen` reorders separate
ports, so the wrapper has one input and one output vector. In a d_cosim instance the first node
listed is the top bit.

| Vector | Bits, top first |
|---|---|
| in[5:0] | channel[2:0], dad_en, rst, div |
| out[28:0] | p[4:0], d1[5:0], d2[5:0], d3[5:0], d4[5:0] |

The wrapper inverts `div` into the logic clock. The gain code is left out, because the d_cosim
shim builds each output bit with an `int` shift and cannot pass more than 32 bits. The channel
table ties it to 16, and the DAD's g4..g0 inputs are tied to 10000 by kit tie cells. Outputs follow the falling edge of `div`
after the model's `delay`. A reset is taken on any clock edge with `rst` high, including the
evaluation at time zero when `div` starts low.

| Channel | Output | N | nint | frac |
|---|---|---|---|---|
| 0 | 617.28 MHz | 12.3456 | 12 | 362388 |
| 1 | 500.1 MHz | 10.002 | 10 | 2097 |
| 2 | 530.0 MHz | 10.6 | 10 | 629146 |
| 3 | 799.9 MHz | 15.998 | 15 | 1046479 |
| 4 | 650.05 MHz | 13.001 | 13 | 1049 |
| 5 | 500.0 MHz | 10.0 | 10 | 0 |
| 6 | 500.00005 MHz | 10 + 2⁻²⁰ | 10 | 1 |
| 7 | 800.0 MHz | 16.0 | 16 | 0 |

`make -C rtl cosim` builds `build/cosim/cosim_div.so` with the latency read from `rtl/pll_pkg.sv`,
the latency of the transistor divider, which loads p[4:0] as `win` rises. It also builds `build/cosim/cosim_settle.so`,
the same logic around the behavioural divider `rtl/divider_model.sv`, for the loop bench's settling
run. The channel table lives in `rtl/pll_div_channels.sv` and serves both tops. `make -C rtl smoke` runs `benches/cosim_smoke.sp` in `build/cosim_smoke/`, which clocks
the library from a 50 MHz pulse source and prints the mean modulus over 4,096 cycles of channel 0.

## Verification

`make -C rtl test` builds the testbenches in `rtl/tb/` with Verilator and prints the tally.

| Testbench | Checks |
|---|---|
| `tb_mash` | y = frac − (1 − z⁻¹)³e3 on every sample, y within −3..+4, every level reached, and the sum of y within 2 of 65,536·frac, for ten fractions |
| `tb_pll_div`, L = 1 and 2 | the alignment above within the bound on every edge of 65,536, the modulus range, the code table, q equal to the codes' charge, the pair swap, zero net charge with `dad_en` low, the reset state, and restarts after resets of eight edges and of one |
| `tb_pll_div`, L = 1 on 2 and 2 on 1 | the same bench with the wrong latency must find the misalignment |
| `tb_cosim_div` | vector packing, outputs steady while `div` is high, and the mean modulus of every preset within 2/65,536 + 2⁻²¹ of N |

Results of the RTL run (`rtl/tb/run_tests.sh`, Verilator 5.046): 170 passed, 0 failed, with the
lint of `pll_ctrl` among them. The largest alignment error was 1.965 LSB, at 530.0 MHz. The smoke deck (ngspice 45)
printed a mean modulus of 12.3455739 over 4,096 cycles, against N = 12.3456001.

`make -C rtl synth` synthesises the whole of `pll_ctrl`, and its figures are in `doc/logic.md`.
