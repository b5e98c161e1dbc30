# Logic failures

## Chained accumulators missed the divider clock

The first modulator chained its three 20-bit accumulators in one cycle. Mapped to sky130_fd_sc_hd
and timed with OpenSTA at ss_100C_1v60 (no wires, ideal clock), the path was 23 ns with abc's
mapping and 18 ns with the flow's Kogge-Stone and full-adder mapping, against 12 ns. Both mappings
end in ripple chains of full adders. We cut each accumulator into four 5-bit segments with
registered carries (a skewed pipeline), which gave 8.7 ns, input delay of 1 ns on frac included,
and 3 ns of slack in the same setup.

## Pipeline fill counted in the mean modulus

Once the modulator was pipelined, the first five moduli after reset are nint rather than
modulator outputs. A testbench that averaged the modulus from the first edge out of reset missed
its bound by up to 5·frac/65,536 at 799.9 MHz. The benches now start counting at `MODULUS_DELAY`.

## Assignment pattern shifted a history wrongly

`h = '{new, h[0], h[1], h[2]}` on an unpacked array gave four copies of `new` in both Verilator
5.046 and Icarus 13, so the modulator identity failed on every sample. The testbenches shift
histories element by element.

## Pair-swap check assumed the wrong sign

The first pair-swap check expected every array to sink a positive term and then the same sample
negatively. That holds in pair (1, 2) only. In pair (3, 4) a sample enters negatively as −x[n−1]
and leaves positively, so the check now follows each pair's own order.

## Output vector limited to 32 bits

The d_cosim shim of ngspice 45 reads and writes vector bits with `1 << i` on an `int`, so bits
above 31 of a vector would alias. The co-simulation vector carries only the modulus and the DAD
codes (29 bits), and the constant gain code is tied off outside the logic.
