# Output buffer: failures met on the way

## Mirror mismatch set the duty cycle

The first converter used a 0.6/0.15 um NMOS mirror. With fixed-seed mismatch the duty cycle at tt
spread from 44.8% to 53.8% (sigma 2.7%) on a trapezoidal ring stand-in, although the nominal value
was 50%. The mirror's current error shifts the converter's slow output edge. The mirror was made
2/0.5 um and later 4/0.5 um, which brought the spread to about 0.6%.

## A weak restoring stage turned converter mismatch into duty error

Driven by the real ring instead of the stand-in, the spread at tt grew to a sigma of 1.4% (48.1% to
52.6% over eight seeds at 800 MHz). The error appeared between the converter outputs and the first
cross-coupled pair, where minimum-size inverters fed by the converters' slow edges fought the pair.
Doubling the converters' current and making the restoring inverters and the pair four times wider
brought the spread back to about 0.6%.

## Single-ended threshold shifted the duty at the slow corner

With only one cross-coupled pair, the nodes after it crossed each other at exactly 50% but crossed
vdd/2 away from it, so the output sat at 51.2% at ss and 49.1% at ff before any mismatch. A second
cross-coupled pair ahead of the output driver removed most of it, and the driver's NMOS was widened
from 3 to 3.75 um (P/N 2) to centre the remaining offset over tt, ss and ff.

## Whole divider in the bench was too slow

Instantiating the divider as the ring's load made each short search run about 15 times slower, about
2 minutes a sample for the band search alone. The bench loads each ring output with a 10 fF estimate
of the divider's front-end gates instead.

## Bias node named like a control vector

With the bias block in place of the ideal 10 µA source, its output node was first called `vmid`,
the name the bench's bisection uses for its control-voltage vector. After each transient ngspice
read `vmid` as the node's waveform, so every search ended at the bias block's 0.89 V, and two of
the first four samples at tt ran about 5% off target. The node is now `vmidbias`.

## Duty-cycle bench over its CPU budget

The duty-cycle row runs the bench 30 times (ten seeds at three corners), and the nominal run took
73 s of CPU at tt, against a share of about 20 s. Each of its 22 transients re-expanded the netlist
after `reset`, every search step ran 14 cycles at 50 steps a cycle, and the buffer ran 40 ns at
5 ps. The band and vctrl are now set with `alter`. A search step runs 11 cycles at 25 steps a cycle
and times 4 periods from the 3rd edge, so it still times any ring above 0.64 of the target. Two
secant steps on log f, from the band's own point at 0.9 V, replace the six bisection steps. The
buffer runs 20 ns at 10 ps and the duty is taken after 8 ns. On the recorded 40 ns waveforms the
shorter window moved the duty by at most 0.03%, and 10 ps against 5 ps moved it by 0.004%. The
nominal run at tt now takes 18 s and reads 49.88% and 50.01% at 500 and 800 MHz (49.88% and 49.99%
before), with the ring at 501.5 MHz instead of 499.2 MHz.
With `signoff sim -j 1`, ten seeds at tt took 236 s in all and read 49.45% to 50.10%, and two seeds
took 38 s at ss (49.66% to 50.10%) and 77 s at ff (49.53% to 49.84%).

## Duty-cycle bench still over its CPU budget
In the CI run of d78b753 the 30 runs of the bench took 14 minutes. A search step now runs 10 cycles
of the target and times four periods from the 2nd edge, so it times any ring above 0.55 of the
target, and the buffer runs 14 ns with the duty taken after 4 ns. On the CI run's waveforms at tt,
ss and ff only the first output cycle is off (by up to 0.5 points), and a 4 to 14 ns window reads
within 0.03 points of the 8 to 20 ns one. A step of 20 ps in the buffer run saved no time, because
the edges and not the limit set the steps there, and moved the duty by up to 0.05 points, so it
stays at 10 ps. With `signoff sim -j 1` a run took 19 s at tt and ss and 33 s at ff (7,582 steps at
ff against 9,243). The two samples run at tt and ss and the ten at ff read 0.005 to 0.03 points
above the CI run's (49.40% to 50.11% at ff), the ring within 0.25% and the buffer power within
0.2% of it.
