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

## Switching charge of a forced pulse
With the new force input, a 10 ns pulse of both switches into a held pump node at 0.9 V left
-5.2 fC at tt whatever its length, two steps of the up/down trim. The dump switches' gates came
from the same first stage as the pump switches', so around each edge both sink switches were off
for a while and sn fell by up to half a volt, then took its charge back from pump. The dump gates now
follow the pump gates through skewed inverters (up from upb with a low threshold, dnb from dn with
a high one), so each dump switch opens only after its pump switch has closed and closes before it
opens. With both force devices equal, the same pulse then left -0.4 fC at 0.9 V and -0.2 fC at
0.55 V.

At 1.25 V the pulse leaves +15 fC (+4.8 fC before the change). The likely cause is that the
NMOS pump switch conducts only above about 1.7 V of gate there, so the sink's pulse is shorter
than the detector's. This is still open. It is a fixed charge per pulse, so it moves the static phase error at the top of the
window and not the trim, which runs at vmid.
