# Ring oscillator: failures met during design

## Ring too slow at twice minimum length
The first ring used 0.3 um devices. It ran at only 1.0 GHz unloaded on a 1.4 V ring supply and did
not start at all below 1.0 V, because the pfet_01v8 threshold is close to 1 V at 0.3 um and longer.
The ring inverters were moved to minimum length, and the long-channel devices are kept to the
mirrors that feed the ring.

## Latch stopped the ring
With the cross-coupled pair at half the strength of the main inverters, a ring loaded with 50 fF
per node stayed latched at a 0.9 V ring supply. At one third of the main inverter it oscillates over
the whole range.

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
tracks R1. The 11 kOhm resistor was restored, which gives 0.50 (tt) and 0.40 (ss) per volt at mid window,
a spread mostly of the resistor that R1 shares. The fall of Kvco/f across the window is still open
(0.60 to 0.41 per volt at tt, 0.45 to 0.33 at ss).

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
