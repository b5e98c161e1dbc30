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

## Icarus rejected the modulator

Icarus 13 refused `assign carry_in[0] = '0` and `assign aligned[0] = part3[j]`, continuous
assignments to one element of a variable array, so the reset test could not compile the whole
logic. Each segment now has its own `carry_in` variable, set from the previous segment's
registered carry or from zero by a generate branch, and each delay stage takes its source from a
separate signal.

## Gain trim walked to an end

The first run of the 617.28 MHz case around the stand-in loop ended with the gain at 31 and
trim_fail, and with the DAD scaled by 0.9 it went to 0 instead of 23. The block sum was counted
with `sum + 1'sb1`, and a one-bit signed literal is −1, so every vote entered with the wrong
sign. The increment is now `ACC_WIDTH'(1)`. The planted fault of the logic brings this slip back.

## Trim walked on a near-integer channel

With the loop model at typical, the N = 10 + 2⁻²⁰ case ended its trim at code 9. Near an integer
channel the residue moves slowly, and a DAD charge of ±1 LSB there is exactly the 6-bit
truncation, so the comparator reads it as too much gain at any code. Cycles with |q| ≤ 1 are now
skipped, and a channel that gives almost no usable cycles reports trim_done at its current code.

## Released band override fell back to band 4

The slow-oscillator case forces band 3 for its first lock and then releases band_ovr. The band
jumped to 4, the reset value of the search result, because the search had been skipped. The
search result now follows the forced band while band_ovr is set.

## A 1% shortfall never stepped the band

In the same case a channel 1% below the top of band 3 with the oscillator 2% slow lost lock and
stayed unlocked. Four windows fall short by about 1.3 edges, and the error summed over each four
windows never exceeded two. The sum now runs on from the start of lock detection until lock and
is checked every fourth window, so the stand-in run stepped to band 4 and locked at 43.5 µs.

## Bus read raced with the STATUS monitor

The first run of the planted fault around the stand-in reported a trim_done time for cases that
had failed their trim. The read task put STATUS back on the bus at the same instant as the
monitor sampled it, so the monitor saw the TRIM register's data. The read now holds its address
until the next falling edge.

## Gain trim missed the divider clock

The first gain trim counted a vote, closed its block, moved the code and checked its settling in
one cycle. Mapped by abc to the ss_100C_1v60 library and timed with OpenSTA (no wires, ideal
clocks), the path from the comparator input to the settling counter was 12.8 ns against the
12 ns divider clock. The vote, the block sum, the code update and the settling check are now
separate register stages, and the worst divider-domain path in the same setup has 3.1 ns of
slack.

## Edge count sampled close to its change

The Gray edge counter counted on the falling edge of `div`, 2.5 VCO periods after the detector's
edge, and was sampled on the falling reference edge. At 500.1 MHz the divider edge moves up to
4 ns after the reference edge, so the count changed less than 1.5 ns before the sample, and
with gate delays and a reference duty under 50% a locked window could read 31 or 33 and set
lol. With the counter put back on the falling edge, the lock_500p1 case measured the count
settled only 1.15 ns before its sample (zero-delay logic, 50% duty). The counter now counts
rising `div` edges, and the same case gives 6.16 ns before the sample and 6.17 ns after it.

## Search decisions not tied to the code they judged

The offset and up/down searches took the comparator decision as a level through two reference
flops and timed their votes from the edge count, which crosses by a different path with a
different delay. Decisions come only every 1.6 to 3.4 reference cycles during the searches, so
nothing made sure that a vote counted a new decision taken after the code changed rather than
an old one sampled again. The divider domain now counts high and low decisions in two Gray
counters, and each step counts only decisions that follow its change (`rtl/pll_votes.sv`).
With the up/down trim started beside band search as soon as the offset is known, the logic
bench locked 12.80 µs after the enabling write at 617.28 MHz, against 14.46 µs before.

## Channel change went through the bytes one at a time

Every NINT or FRAC write while enabled restarted the sequence and was range-checked alone.
Going from 617.28 MHz to 800 MHz with NINT written first staged N = 16.3456, which set
range_err, and a change between valid channels restarted the sequence four times. With that
register block the channel_change case failed with range_err set at 18.37 µs. NINT and the low
FRAC bytes are now staged, and the whole channel is checked and applied when the FRAC high
byte is written.

## Edge count converted behind its flops

Folding the edge count's two rising-edge flops into `pll_sync` left the Gray-to-binary
conversion after the last flop, in front of the window subtraction and the band error. Mapped
by abc to ss_100C_1v60 and timed with OpenSTA (no wires, ideal clocks), the reference domain's
setup slack fell from 6.73 ns to 3.44 ns. The count is converted on its way into the second
flop again, and the same check gives 5.92 ns.
