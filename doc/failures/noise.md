# Characterization and noise budget: failures met during design

## Oscillator 2% fast against the loop
The loop bench's own characterization placed the ring, divider and buffer by hand, and the ring in
the whole loop ran about 2% slower at the same control voltage (third review, finding 32). The
hand-placed deck left out the core's wire estimates of 8 fF on `outp` and `outn`. At typical, band 6
at 0.817 V, the core's own lines give 617.8 MHz and the same deck without those two capacitors
633.1 MHz, 2.5% faster. The characterization now takes the oscillator's lines from `pll_core`
itself, less the front end, so the ring carries whatever the core carries. The modulus stays fixed
at 12, so the effect of the dithered moduli is not measured.

## Staircase of control voltages never settled
The first tuning curve stepped vctrl every 40 ns in one transient. At typical the frequency was
still rising by 1% between 12 to 24 ns and 24 to 40 ns after each step (band 0, 273.6, 284.8 and
290.2 MHz), because the tuning mirror's gate (XMTD and XMTM, about 5 pF on `tune`) settles with a
time constant near 20 ns. Each point is now a transient of its own, started from an operating point
at its control voltage, so the tuning path starts settled and only the ring has to start.

## Divider dominated the run time
With `mmd` on the ring a 20 ns run of band 0 took 8.3 s of analysis, against 1.3 s without it,
and the 40 curve points took 5 minutes 40 seconds on one core. The curves now run without the
divider, and each band is scaled by the ratio of one point at 0.9 V with and without it. The
ratio is printed as `divider_load_pct` (-1.1% in band 0 to -2.6% in band 7 at typical), so a band
whose ratio drifts across the window would show up there first.

## Noise analysis aborted
`.noise` with a plain DC source as its input stopped with "ac input not found". Every noise deck
now has an isolated input source with an AC value of 1, and only the output density is used.

## Comparator ramp found no threshold
A ramp of plus and minus 10 mV at trim code 16 gave a high decision at every step with the
comparator then in the tree, whose threshold sat near -40 mV. The ramps now span 300 mV, so that a
threshold tens of millivolts off is still found instead of stopping the run. That costs
resolution (3 mV a decision), and the later comparator reads -0.30 mV and 0.58 mV a code at
typical, so the offset is known only to about 1.5 mV.

## Frozen divider too slow to solve
`.noise` on the divider's clock with the ring frozen at the clock's crossing took 91 s of one core
at typical, most of it in the operating point of the TSPC chain. The divider and the detector are
now counted as edges like the reference buffer's.

## Pump samples one run a seed
The pump deck that swept all 32 trim codes took 51 s of one core for one seed at typical, so ten
seeds would have taken over eight minutes. Ten copies of the bias and pump in one deck with the
kit's mismatch on give ten samples in one run, and the codes are built from the trim bits, so all
ten take about 40 s.

## Too few divider edges at ss
The divider delay deck first ran for 50 ns. At ss the divider's first edge came late enough that
only one edge followed the ring's start, and the run stopped. It now runs for 70 ns, which leaves
three divider periods at 617.28 MHz.
