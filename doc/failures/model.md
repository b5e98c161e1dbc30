# Loop model failures

## Pump current read as NaN

The first preset run at 617.28 MHz (tt, hand-entered parameters) stopped in Verilator's scheduler
20 ns in, at the first dn pulse, with the node voltages undefined. The pump model passed a slice of
its three-dimensional current table by reference to the shared interpolation function, and
Verilator 5.046 reads such a slice wrongly. The pump model now interpolates its own table in place.
The guard on the node voltages had not fired either, because a test of the form `v != v` is folded
away, so it now checks that each voltage lies within ±1 kV.

## No divider edge paired with any reference edge

The next run recorded a NaN phase error in every cycle. The last four divider edges were shifted
with one array assignment (`'{new, a[0], a[1], a[2]}`), which Verilator evaluates in place, so every
entry held the newest edge and no reference edge found exactly one partner. The histories are now
shifted element by element from the end.

## Short divider cycle before the logic's first clock

In the preset start the divider took p = 0 from the logic before the logic had seen a clock edge,
counted a cycle of four periods, and put the third divider edge 6.5 ns after the second, so the
step began 13 ns off instead of 2 ns. A word below 4 is now replaced by the start modulus, as the
settling run's behavioural divider does.

## Ten seeds that were nearly one

The first cancellation runs at 617.28 MHz gave 16.7 to 16.9 dB for seeds 4 to 10 alike. The unit
errors came from an xorshift generator whose state was the seed XORed into a constant, and
neighbouring seeds gave nearly the same draws for many steps. The state is now set through
splitmix64, so each seed gives an unrelated set of unit errors.

## Scalar parameters refused

Every one-value line of the parameter file was refused. Verilator's `$sscanf` returns −1, not the
count of conversions, when the line ends before the format does. The reader now splits each line
into words itself and converts one word at a time.

## Step run held for the default stop time

The phase-step run took 150 µs instead of 1.5 µs, because a plusarg given twice takes its first
value and the runner put its default stop before the case's own. The case's options now come first.

## Channel write lost after reset

The first cold starts at 530.0 and 799.9 MHz locked in band 4 and 5 at 630.0 and 649.9 MHz. The
runner's testbench wrote NINT on the first reference cycle after rst_n rose, while the logic was
still held by its reset synchronizer, so only the fraction arrived. The testbench now waits four
reference cycles after reset and reads every channel register back, stopping the run if one
differs.

## Divider edges on the falling VCO edge

Reading the divider model again showed that its half-period count started at 0 while the
oscillator starts low, so every divider edge fell on a falling VCO edge, and the start modulus was
copied in an initial block that could run before the top had set it. Neither changed a figure of
the 617.28 MHz preset run, but the cold starts' lock time moved from 14.48 to 12.80 µs once fixed,
because the band search's counts shift by half a period. The count now starts at 1, and the start
modulus is taken at the first VCO edge.

## Cancellation below its row

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, 2026-12-20, on the commit
that added the bench) gives 3.0 dB at 617.28 MHz and 0.4 dB at 500.1 MHz against 12 dB, and the
characterized ss and ff files give 0.05 to 5.1 dB. Two measured effects set it. The pump and DAD
bench (the q sweep inside the characterization) shows a step of about 3 fC between q = -0.25 and
+0.25, because a pulse led by up leaves a different charge from one led by dn, and no gain trim
can remove a sign(q) term. Removing the curve from the same preset run gives 29.9 dB. The hold
switches measure 2.8 kOhm on C1, 34 kOhm at filt and 91 kOhm at vctrl, so the filter is still
moving toward vmid while the comparator offset search decides, and the offset and up/down codes
end several steps off. With the switches of the block's comments and no residual curve the same
run gives 19.4 dB.

This is the first recorded attempt at the row with the sampled filter. The next ones are to make
the hold switches strong enough for C1 to settle within the reset step, and to remove the sign(q)
step at its source (matched charge injection of the up and dn switches, or a lock point offset so
that one side always leads), each rerun through the model bench at every corner.
