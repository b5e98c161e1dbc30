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
