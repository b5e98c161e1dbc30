# Static phase error bench: failures met

## Secant search did not settle at 100 ps steps

With the transient step held to 100 ps, the charge of a reference cycle scattered by several fC
between runs whose reference delays differed by 1 ps, so the secant search ran through all its
steps and stopped 1 to 3 fC (10 to 30 ps) away from zero charge. The DAD's offset and arrays move
about 390 fC each way in every cycle, so 1% of integration error on those pulses is already 4 fC.
With a 25 ps step the scatter is about 0.2 fC (tt, delays 0 to 10 ps), and every level settles
below 0.3 fC within six runs. The bench also measures the second cycle, which agreed with the
third within 0.07 fC.

## Pump and detector dominate at the top of the window (open)

At tt with nominal devices the bench gives -47, -22 and +98 ps at 0.55, 0.9 and 1.25 V. A run at
1.25 V with the window held low (DAD current all to dump) gives +11.9 fC at zero delay from the
detector and pump alone, about 119 ps, while the DAD firing its q = 0 codes adds -3.2 fC. The
pump's own up/down balance at the top of the window therefore sets this figure. The DAD bench
drives the pump with up and down together for 270 ps in every slot, and at tt the pump node ends
each window about 4.3 mV (10 fC) above where it started, which agrees.
