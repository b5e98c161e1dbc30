# Multi-modulus divider

The divider (`circuits/mmd.spice`) counts the ring's clock down by the modulus on p[4:0], from 4 to
31, and gives the detector its `div` edge and the DAD its `win` window. It contains a
differential-to-CMOS input stage, a chain of four 2/3 cells with range extension, a 5-bit modulus
register and a retiming shift register on the VCO clock.

| Port | Direction | Meaning |
|---|---|---|
| clk, clkb | in | two complementary ring nodes, about 0.1 V to 1.1-1.5 V |
| p4 .. p0 | in | modulus, full-swing from kit buffers |
| div | out | divided clock, rises on a VCO edge, three VCO periods high |
| win | out | DAD window, two VCO periods centred on div's rising edge |
| vdd, vss | supply | |

## Input stage

The ring nodes never reach the rails, so a self-biased complementary pair (NMOS and PMOS pairs
sharing one gate bias taken from their own left branch) turns the difference into a CMOS clock.
Two inverters then drive the eight flip-flops on the VCO clock.

## Chain

Cell i divides its input clock by 2, or by 3 once per output cycle when p_i is set and its mod
input is high. Its mod output goes high for one input period when it decides, and that pulse runs
down the chain to cell 0, whose mod output ends the cycle. With all four cells active the modulus
is 16 + 8p3 + 4p2 + 2p1 + p0. For moduli 8 to 15 cell 3 is not needed and for 4 to 7 neither is
cell 2. An unused cell decides once more and then holds its post-decision state with its mod
output high, which makes the cell below it the last of the chain. A cell leaves this hold with the
state it would have in steady operation, so the period in which the chain length changes still
counts exactly.

Cells 0 and 1 use plain kit flip-flops. Cells 2 and 3 use kit flip-flops with set and reset,
because a held cell keeps its state for as long as the modulus stays in the shorter range.

## Modulus register and latency

The register loads p[4:0] as `win` rises, one VCO period before `div` rises. Cell 3 is released
at that moment and cell 2 one VCO period later, as `div` rises. A held cell must not take the
clock edge that ends a swallow of the cell below it, so while that cell is in its extra state the
release waits, and the held cell then clears its hold on that edge. The contract is:

A modulus written after div's falling edge k sets the period from div's rising edge k + 2 to
k + 3 (L = 2).

The latency cannot be one period because the last cell of a four-cell chain decides 14 VCO periods
before the output edge. The register needs p[4:0] stable at the first rising edge of `win` after
the write. At 1.5 GHz with modulus 7 that leaves 2.0 ns after div falls, of which the logic uses
about 1 ns.

## Output timing

`win` rises on the first retiming flip-flop one VCO period after the chain's output, `div` rises
one period later on the second, `win` falls one period after that and `div` falls three periods
after it rose. Both outputs leave through `buf_2` cells.
