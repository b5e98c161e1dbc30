# Divider: failures met during design

## Range extension by OR gates miscounts at a chain-length change
The usual extension forces the mod input of the last active cell high through an OR gate with the
inverted upper p bits and lets the unused cells run free. A cycle model of the chain showed that
every period in which the number of active cells changes comes out wrong (7 to 8 gave 12, 8 to 16
gave 24, 16 to 15 gave 8). The base of a period comes from when the last active cell next decides,
and a free-running upper cell has no defined phase. The upper two cells now have a hold flag. A
cell that decides while it is not needed stays in its post-decision state with mod high, which
also replaces the OR gate. It is released with the state it would have in steady operation.

## Cell 3 stepped on when it should stay held
The first hold model moved cell 3 one step on whenever cell 2 was held and p2 was 0. That state is
only right when the new modulus needs all four cells. From 7 to 8..11 cell 3 left its hold and the
period read 24. The step is now taken only with p4 set.

## Cell 3 released before the edge that ends cell 2's swallow
The first schematic run at typical counted 23 instead of 15 twice, each time for a modulus 15
followed by one of 16 or more. With p2, p1 and p0 all set, cell 2 leaves its extra state on a
clock that ripples through three kit flip-flops and arrives about one VCO period after the
register loads. Cell 3 was released by the register at once, so it took that edge as its own and
stepped out of its post-decision state. The release of cell 3 now waits while cell 2 is in its
extra state, and cell 3 then clears its hold on that edge itself. Cell 2's release waits on cell 1
in the same way.

## Cell 3 kept back when both upper cells were released together
With that change the next typical run counted 12 instead of 20 for the jump from 7 to 20. Cell 2
leaves its hold in its extra state there, because it stands for the swallow of the coming cycle,
and the release of cell 3 then waited for cell 2 to leave that state and missed the edge on which
cell 3 has to step on. The release of cell 3 is no longer gated while cell 2 is itself held,
since cell 3 stays forced until cell 2 lets go in any case.

## One period of latency is not possible
The last cell of a four-cell chain decides 14 VCO periods before the output edge, so the moduli
of one period are read over a span that starts before the previous period ends. A modulus written
1 ns after div falls at 1.5 GHz therefore cannot set the very next period. The register loads as
win rises and the contract is L = 2.

## First bench too slow
With 13 ps steps, 60 ns of the bench took 154 s (27 ms a step for 1,026 transistors), so the first
sequence (634 cycles) would have taken about 20 minutes a corner. The sequence was cut to 447
cycles that still hold every modulus and every kind of chain-length change, and the step limit was
raised to 25 ps (27 steps a cycle, enough to count edges).

## State file not found
The d_state sequencer runs in the bench's own run folder, so a relative path to its table failed.
The deck names it through $ROOT.
