# Phase-frequency detector: failures met during design

## Up 200 ps late
The first output stage hung an inverter and a large inverter on the flip-flop output of each
side. The up side, whose drivers are large for the pump's PMOS switches, loaded its flip-flop so
much that up rose 200 ps after dn. Each flip-flop now drives one equal first stage, and the pump's
unequal gate loads are evened out with capacitors on dn and dnb.

## Balance capacitors too large
72 fF on dn and dnb (the estimate of the PMOS switch gates) made dn 128 ps late. The PMOS gate
load is smaller than its area suggests, so the capacitors are 40 fF.

## 11 fC net charge with aligned inputs
With dn and dnb crossing at mid-supply together, both sink switches were off for about 60 ps,
because an NMOS switch at the pump voltage conducts only near the top of its gate swing. The
sink's cascode node fell and took its charge back from pump when dn closed, about 11 fC a cycle
(110 ps of static phase). The pass gate that makes dnb is now weak, so dnb falls after dn has
closed its switch. The net charge fell to about 2 fC at typical.
