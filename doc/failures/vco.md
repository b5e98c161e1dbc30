# Ring oscillator: failures met during design

## Ring too slow at twice minimum length
The first ring used 0.3 um devices. It ran at only 690 MHz unloaded on a 1.4 V ring supply and did
not start at 1.0 V, because the pfet_01v8 threshold is close to 1 V at 0.3 um and longer.
The ring inverters were moved to minimum length, and the long-channel devices are kept to the
mirrors that feed the ring.

## Latch stopped the ring
With the cross-coupled pair at half the strength of the main inverters, a ring loaded with 50 fF
per node on a 0.9 V supply gave fewer than three edges in the last 15 ns of a 25 ns run. At one
third of the main inverter it runs in every band and corner of the bench.

## Tuning ratio of 1.17
The first tuning path used a 40 um long res_high_po resistor, assumed near 20 kOhm. It is about
44 kOhm (about 380 Ohm a square), so the tuning current reached only 12 uA and every band tuned by
1.17 across the window against the 1.30 that is required. The resistor was shortened and the
mirror ratio into the ring raised.

## Kvco/f falling across the window, and the fix that was undone
With an 11 kOhm resistor the tuning current rises linearly with vctrl while the ring needs a
current that rises exponentially, so Kvco/f falls from about 0.60 to 0.41 per volt between the
bottom and the top of the window in every band. A narrower lvt transistor with a 2.2 kOhm resistor
works closer to its square law and held Kvco/f within 0.49 to 0.58 per volt from 0.67 to 1.25 V at
typical. At ss, however, Kvco/f at mid window fell from 0.58 to 0.43 per volt (26%), because the
transistor rather than the resistor then set the tuning current, and the loop gain no longer
tracks R1. The 11 kOhm resistor was restored. With the long tuning mirror described below, Kvco/f at mid
window is 0.44 (ss), 0.56 (tt) and 0.70 (ff) per volt. Scaled by R1's own value at each corner
(1.15 at ss, 0.87 at ff), that is -8% to +10% around typical with a fixed 10 uA bias. Across the
inner control voltages (0.67 to 1.13 V) Kvco/f at typical now runs from 0.58 to 0.49 per volt, and
k times R1 over corners and those voltages spans -18% to +16%, so the +-10% goal is still open.
A tuning transistor of W/L 2 instead of 8 flattened the top of the window (0.55 to 0.51 per volt)
but lost the bottom and widened the corner spread to -13% to +10%, so it was not kept.

## Slow ring taken for a stopped one
The first characterisation deck measured between the 5th and 15th edge of a 50 ns run. Loaded
rings ran below 300 MHz, so the measurement found no edge and printed nothing, which looked like a
ring that had not started. The bench now sizes each run from the band's expected top frequency and
measures between the 15th and 45th edge, which leaves room for a band running 40% slow.

## Band 0 too fast at ff, 1.71 V and 125 C
At this crossing outside CI the lowest band started at 527 MHz against the 500 MHz limit, while
typical started at 362 MHz. When hot, the lvt tuning transistor already carries about 20 uA at
0.55 V and the lower pfet threshold lets the ring run at a lower supply for the same current.
The unit capacitor was raised from 13.5 to 16.2 fF, the fixed current lowered from 0.49 to
0.46 mA and the tuning mirror raised from 6.75 to 7.25, which keeps the top of band 7 and widens
each band's tuning. The crossing then starts at 460 MHz.

## Ring frequency moved 16% with mismatch
At tt, band 4 and 0.9 V, five mismatch seeds put the ring between 535 and 628 MHz (nominal 579
MHz). The tuning mirror was lvt at l=0.35, carrying about 2.5 uA a finger, so it sat near weak
inversion with about 9 mV of threshold spread, and its output current moved by up to 37%. The fixed
mirror's diode was a single 5/0.5 finger and moved the 0.46 mA by up to 9%. Both arrays also
matched worse than their size suggests, because the kit scales a FET's mismatch only by its own
area times mult, and `m` alone leaves mult at 1. Every mirror device is now l=2 with m and mult
equal, the reference diode is four fingers and the tuning transistor 8/1. The same five seeds now
stay within 559 to 571 MHz (nominal 566 MHz).

## Bench too slow with the output buffer
With the real output buffer the 56 runs took 7.5 minutes a corner. The bench now counts from the
8th to the 28th edge of a 66-cycle run instead of the 15th to the 45th of 110 cycles. At typical
every point moved by less than 0.08%, and a corner takes about 5 minutes.
