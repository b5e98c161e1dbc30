# Characterization and noise budget

The loop model and the noise budget take every number from simulations of the blocks at the
corner being judged. `benches/characterize.py` runs those simulations inside a command bench
(it includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in its own decks and works in
`$SIGNOFF_DIR`) and writes `model_params.txt` there. `model/noise.py` reads that file and gives the
linear loop's bandwidth and phase margin and the jitter budget by source. The model bench runs the
characterization, then the model (which writes a per-cycle record), then `noise.py` with that
record:

    python3 benches/characterize.py
    python3 model/noise.py $SIGNOFF_DIR/model_params.txt --record 500.1=REC500 --record 617.28=REC617

The jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic
noise analysis and its devices are silent in a transient, so no transient run here gives random
jitter directly.

## What is measured

| Block | Deck | Method | Parameter file keys |
|---|---|---|---|
| `vco` with `mmd`, `outbuf` and the core's wire loads | `curve`, `loaded` | every band at five control voltages from 0.55 to 1.25 V, each point a transient from its own operating point | `osc` |
| `cp` | `pump`, `pump_seedN` | DC sweeps of v(pump) with up or dn on, every updn code, nominal and seeds 1 to 10 | `pump`, `pump_sample` |
| `dad` | `dad` | operating points with `win` high at the 617.28 MHz lock voltage, each bit of each array, and each gain bit | `dad`, `dad_offset`, `dad_gain` |
| `trimcmp` | `comparator` | 300 mV ramps clocked at 50 MHz with a share-wide clock, codes 0, 16 and 31, 3 mV a decision | `cmp_offset`, `cmp_step` |
| `lpf` with the pump-node loads | `filter` | port admittances at 1 kHz, 1 MHz and 2 GHz, and the share switch's resistance at the lock voltage | `cs`, `r1`, `c1`, `c2`, `r3`, `c3`, `share_ron`, `vmid` |
| `pfd` and `cp` | `pulse` | up pulse when ref and div rise together | `pump_on`, `pfd_reset_delay` |
| `pfd`, `cp`, `dad` and the sampling capacitor | `qsweep` (the pump bench's own deck and post script) | one cycle from rest at each of 17 values of q, the step of v(pump) times the pump node's capacitance (found first from a 49 fC charge), less a fit of offset, q and abs(q) | `qres` |
| ring's feed alone, from the bias block | `feed_ac` | AC run from vctrl to the current into the ring node, held at the voltage the ring ran at in the curve's transient, and of the current vctrl delivers, every band at the five control voltages | `feed_ac` |
| ring | `isf_500`, `isf_617` | 24 charge kicks of 4 fC on `outp` in one transient, then a 5 uA step into the ring's supply node | `isf`, `feed_gain` |
| ring and its feed | `ring_noise_500`, `ring_noise_617` | `.noise` of the current into `outp` with the ring frozen at 16 points of one cycle, and of the feed's current into the ring node | `ring_noise`, `feed_noise` |
| `mmd` | `divider` | 70 ns at the 617.28 MHz lock point | `divider_delay` |
| `lpf` | `hold`, `share` | resistance matrix of the held filter; share to the switch gate | `hold_ron`, `share_delay` |
| `cp` and `dad` | `pump_noise`, `dad_noise` | `.noise` of the current into a held pump node, pump with up and dn on, DAD with `win` high at the q = 0 codes | `pump_noise`, `dad_noise` |
| reference kit buffer | `refbuf` | `.noise` at the input that puts the output at mid supply, and the slew of a real edge | `ref_jitter`, `divider_jitter` |

A few points need care:

- The oscillator is characterized as the loop runs it. Its lines are taken from `pll_core` itself
  (everything but the front end), so the ring carries the core's own wire estimates and the real
  divider and output buffer. The bias block feeds it, and its other two sinks are loaded. The 8 fF
  wire estimates on `outp` and `outn` alone move the ring by 2.5% at typical, which is the
  difference the third review's finding 32 saw between the loop and a hand-placed deck. The
  modulus is fixed at 12.
- Each point of the tuning curves starts from its own operating point, so that none inherits the
  settling of the one before.
- The divider costs six times the rest of the oscillator deck a time step. The curves therefore
  run without it, and each band is scaled by the ratio of one point at 0.9 V with and without it
  (`divider_load_pct`, between -1% and -3%). The kick transients also run without the divider.
- With nominal devices the DAD's bit cells add, so each bit is measured once and every code is
  built from its bits. Code 63 of each array is measured as well (`dad_superposition_pct`).
- Mismatch samples of the pump are ten copies of the bias and pump in one deck, with the kit's
  mismatch switched on in a copy of the corner's header, so that each copy draws its own devices.
  The trim units add to the source alone, so the up current is swept at code 0, at each single bit
  and at code 31, and the other codes are built from the bits (`pump_superposition_pct`).
- Every noise deck uses the default sparse solver, because KLU breaks `.noise`.

## Parameter file

One record a line, the key first, SI units, `#` for comments. A key that holds a table repeats.
The reader (`pllmeas/params.py`) rejects an unknown key, a wrong count of values, a value that is
not a number and a scalar given twice.

| Key | Values | Meaning |
|---|---|---|
| `corner`, `vdd`, `temp`, `fref` | one each | the run's corner |
| `osc` | band, vctrl, frequency | tuning curves in the loop's context |
| `feed_ac` | band, vctrl, frequency, real, imaginary, real, imaginary | the feed's current into the ring node, then the current into its vctrl input, per volt of vctrl |
| `pump` | code, v(pump), Iup, Idn | nominal devices, codes 0 to 31, currents positive |
| `pump_sample` | sample, code, v(pump), Iup, Idn | samples 1 to 10 |
| `dad` | array, code, current | sunk from pump while `win` is high, gain code 16 |
| `dad_offset` | current | sourced into pump by the offset source while `win` is high |
| `dad_gain` | code, scale | array current against gain code 16 |
| `cmp_offset`, `cmp_step` | volts | threshold (inp - inn) at code 16, and its change per code |
| `cs`, `c1`, `c2`, `c3` | farads | Cs includes the pump, DAD and comparator on the node |
| `r1`, `r3`, `share_ron` | ohms | |
| `vmid` | volts | the bias block's hold level |
| `hold_ron` | node (filt, zero or vctrl), ohms | hold switch at that node, at vmid |
| `share_delay` | seconds | share at mid supply to the switch's gate at mid supply |
| `divider_delay` | seconds | ring's rising crossing to the divider's rising edge |
| `qres` | q, charge | residual net charge per cycle against q |
| `pump_on`, `pfd_reset_delay` | seconds | up and dn both on when ref and div rise together |
| `isf` | fvco, phase, s/C | edge shift per charge kicked into `outp`, phase from the rising crossing of outp - outn |
| `ring_noise` | fvco, phase, frequency, A²/Hz | noise current into `outp` at that point of the cycle |
| `feed_gain`, `feed_noise` | fvco and Hz/A; fvco, frequency, A²/Hz | the ring's FM gain to its supply current, and the feed's noise |
| `pump_noise`, `dad_noise` | frequency, A²/Hz | noise current into the pump node while conducting |
| `ref_jitter`, `divider_jitter` | seconds | rms edge noise |

## Linear loop

`noise.py` treats the loop as a sampled system, one state transition a reference period, with
five states: v(pump) on Cs, v(filt), the zero node, v(vctrl) and the divider edge's time error. The
detector's charge Icp·e lands on Cs at the reference edge, `share` joins Cs to filt through
`share_ron` from 3 to 4 VCO periods after it, and the error is read at the next reference edge.
That carries both the share pole at Cs/(Cs + C2) and the detector's sampling delay of half a
reference period without any approximation. Icp is the mean of the up and down currents at code 16
at the lock voltage, and k = Kvco/f comes from the log of the tuning curve. The static curves cannot
show the tuning path's own pole (XMT into the XMTD diode, mirrored into XMTM), so the ring follows
vctrl through a sixth state, v(tune), with a time constant fitted to the `feed_ac` phase between
0.3 and 10 MHz at the band and control voltage of the case (tan(-phase) = 2πf·τ by least squares,
interpolated between the five measured voltages). The filter's resistor noise passes the same lag.
The tuning transistor's gate adds its measured capacitance (the median of Im(Y)/2πf of the vctrl
input over the same span) to C3. The ring's supply node is held in the AC run because it adds no
pole of its own: after the `isf_617` deck's 5 µA step into it at tt, the ring's period had made
98.4 to 100.3% of its change from the second period on (model bench, CI run of b243ad2,
schematic).
The model's time-domain oscillator follows vctrl at once, as the settling run's behavioural
oscillator does, so only the linear loop carries the lag. The phase margin is read
where the return ratio crosses unity, and the bandwidth where the closed loop falls 3 dB below
unity, above its peak.

The bandwidth and margin are given at the lock points of 500.1, 617.28 and 799.9 MHz, in the band
whose mid-window frequency lies nearest the channel, and at each end of the window. At an end every
band whose frequency there lies within 500 to 800 MHz is tried; the one whose bandwidth lies
furthest from 2 MHz is printed, and after it the one with the least margin where that is another
band.

## Noise budget

Each source becomes a one-sided density of the output's edge-time error, then passes the loop and
is integrated from 10 kHz to 25 MHz at 500.1 and 617.28 MHz.

| Source | Density before the loop | Loop shaping |
|---|---|---|
| ring devices | 8 nodes × [mean(h²·Sw) + mean(h·√Sf)²] / (2πf)², h the ISF, Sw the white and Sf the flicker part at each bias point | 1/(1 + L) |
| ring feed | (df/dI)² · S_I / (f² (2πf)²) | 1/(1 + L) |
| pump | S_I · (t_on + 7/12 · T) · fref / Icp² | L/(1 + L) |
| DAD | S_I · 5T · fref / Icp² | L/(1 + L) |
| filter | 4kT·R1 and 4kT·R3 to vctrl and through k/s; kT/C of each share | 1/(1 + L) and L/(1 + L) |
| reference buffer | 2σ²/fref | L/(1 + L) |
| divider and detector | 2σ²/fref | L/(1 + L) |
| residual quantization | the model record's `vco_error`, locked cycles, trend removed | already in the loop |

The mean of |q| for a second difference of a uniform residue is 7/12 of a VCO period. The pump's
noise with both halves on is charged to the whole of that time, so its term errs high. The edge
noise of the reference buffer is its output noise at a frozen mid-supply point divided by the slew,
which also errs high, because the real edge spends only a few tens of picoseconds in the high-gain
region. The divider's clock receiver and the detector's two flip-flops are counted as three more
edges like the reference buffer's, because the divider frozen at its crossing took over a minute to
solve.

Without a record `noise.py` prints the device terms and their sum as `jitter_devices_500_ps` and
`jitter_devices_617_ps`, never as `jitter_ps`, because the sum lacks the quantization term.

## Results

The figures below come from the model bench in the CI run of ce66090 on a clean clone
(`signoff run signoff/pll.toml`), on the schematic: the characterization, `model/run.py` on the
parameter file it wrote and `noise.py` with the model's records after trim (`on_617.28_N`,
`on_500.1_N`, worst of seeds 1 to 10).

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth at 500.1, 617.28, 799.9 MHz (MHz) | 2.036, 2.104, 2.176 | 2.120, 2.288, 2.178 | 2.033, 2.025, 2.011 |
| bandwidth at window low, high (MHz) | 2.297, 1.649 | 2.402, 1.757 | 2.177, 1.557 |
| phase margin, lowest (deg) | 59.47 | 57.43 | 60.28 |
| tuning lag at the lock points, at window low (ns) | 1.68 to 2.20, 4.30 | 1.98 to 2.54, 4.72 | 1.60 to 1.65, 3.93 |
| jitter at 500.1 MHz, total (ps rms) | 11.25 | 12.51 | 11.58 |
| jitter at 617.28 MHz, total (ps rms) | 9.67 | 11.80 | 9.01 |
| characterization CPU (s) | 282 | 271 | 339 |

The bandwidth lies within 1.557 to 2.402 MHz over the lock points and both ends of the window at
the three corners, and the margin is at least 57.43 degrees. The least margin and the widest
bandwidth are at the bottom of the window at ss (band 6, 0.55 V), where the tuning transistor
carries least current and its mirror's pole is lowest (tuning lag 4.72 ns, a pole near 34 MHz);
the narrowest bandwidth is band 3 at the top of the window at ff. The characterization takes 4.5
to 5.6 minutes of one core a corner on this host, most of it the comparator deck, the q sweep and
the tuning curves.

| Source (ps rms) | tt 500.1 | tt 617.28 | ss 500.1 | ss 617.28 | ff 500.1 | ff 617.28 |
|---|---|---|---|---|---|---|
| ring devices | 4.14 | 4.31 | 4.54 | 4.56 | 3.86 | 4.34 |
| ring feed | 4.81 | 4.85 | 5.04 | 5.86 | 4.75 | 4.90 |
| pump | 2.50 | 2.32 | 2.64 | 2.53 | 2.32 | 2.11 |
| DAD | 1.51 | 1.37 | 1.50 | 1.38 | 1.50 | 1.35 |
| filter | 1.79 | 1.82 | 1.86 | 1.93 | 1.77 | 1.77 |
| reference buffer | 2.22 | 2.25 | 3.36 | 3.48 | 1.32 | 1.32 |
| divider and detector | 3.84 | 3.89 | 5.82 | 6.03 | 2.28 | 2.28 |
| residual quantization | 7.41 | 4.54 | 7.26 | 4.85 | 8.88 | 4.69 |
