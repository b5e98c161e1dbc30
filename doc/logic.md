# Synthesizer logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) is all the logic of the synthesizer. It starts the loop from
cold, trims the comparator, the pump and the DAD gain, finds the oscillator band, declares lock
and watches for its loss, and holds the register block. It runs in two clock domains. The
reference domain (50 MHz) holds the registers, the sequencer and the searches. The divider
domain runs on the falling edge of `div` and holds the modulator and DAD codes (described in
Divider-domain logic), the gain trim, Gray counters of comparator decisions and the reference
watchdog. One more Gray counter, on the rising edge of `div`, counts divider edges for band
search and lock detection. The divider latency of two periods is defined once, as
`DIVIDER_LATENCY` in `rtl/pll_pkg.sv`, and every file and script reads it from there.

## Ports

`ref` and `force` are SystemVerilog keywords, so those two ports are called `ref_clk` and
`pfd_force`.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| ref_clk | in | | reference clock, 50 MHz |
| div | in | | divided clock, the divider domain runs on its falling edge and the edge counter on its rising edge |
| rst_n | in | | asynchronous reset, released synchronously in each domain |
| cmpq | in | div | comparator decision, sampled at the falling edge of `div` |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | ref | register bus |
| reg_rdata[7:0] | out | ref | read data of the addressed register (combinational) |
| p[4:0] | out | div | divider modulus |
| d1..d4[5:0] | out | div | DAD array codes |
| gain[4:0] | out | div | DAD gain code |
| band[2:0] | out | ref | oscillator band |
| updn[4:0] | out | ref | pump up/down trim |
| ofs[4:0] | out | ref | comparator offset trim |
| pfd_en | out | ref | detector enable |
| pfd_force | out | ref | up and dn on together, from a rising edge of `ref_clk` to the falling edge one period later (30 ns) |
| share_en | out | ref | share switch enable |
| hold | out | ref | hold switches on |
| locked, lol | out | both | status, also cleared and set by the watchdog |

## Registers

Registers are written on the rising reference edge with `reg_we` high.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (reads 0), 2 dad_en, 3 trim_en, 4 band_ovr, 5 trim_ovr | 0x0C |
| 1 | NINT | 4:0 integer part, staged | 12 |
| 2, 3 | FRAC | fraction bits 7:0 and 15:8, staged | 0 |
| 4 | FRAC | fraction bits 19:16, and a write while enabled applies the staged channel | 0 |
| 5 | STATUS | 0 locked, 1 lol, 2 band_fail, 3 trim_done, 4 trim_fail, 5 range_err, 7:6 state | 0 |
| 6 | BAND | band in use, and a write sets the band forced by band_ovr | 4 |
| 7 | TRIM | gain code in use, and a write sets the code forced by trim_ovr | 16 |
| 8 | UPDN | pump code in use, and a write sets the code forced by trim_ovr | 16 |
| 9 | CMPOFS | comparator code in use, and a write sets the code forced by trim_ovr | 16 |

The state field reads 0 when idle or halted, 1 while calibrating (reset, band search, up/down
trim), 2 while acquiring and 3 in lock. Writing STATUS with bit 1 set clears lol.

A channel is written as NINT, FRAC bits 7:0, FRAC bits 15:8 and last FRAC bits 19:16
(address 4). The first three writes are only staged and the loop keeps running on the old
channel. The write to address 4 while enabled checks the whole staged channel and, if it is in
range, applies it and restarts the sequence once. Writing enable high, or restart with enable
high, applies the staged channel in the same way. The division N = NINT + FRAC/2²⁰ must lie in
10.0 to 16.0. A channel outside that range is not applied, sets range_err and leaves the running
loop as it was. For example, going from 617.28 MHz to 800 MHz writes NINT = 16 first, and the
staged 16.3456 is never checked, because FRAC is 0 by the time address 4 is written. Writing
NINT = 16 and then address 4 with the FRAC of 617.28 MHz sets range_err and keeps the lock.
Read-back of NINT and FRAC gives the staged values.

## Start-up sequence

Cycles are reference cycles (20 ns). The offset and up/down searches run beside band search, so
the sequence waits for them only when they take longer than the band search itself.

| Step | Outputs | What happens | Length |
|---|---|---|---|
| reset | hold, share_en, detector off, modulus 20 | channel applied at cycle 8, comparator offset search starts | 100 cycles |
| band search | as reset | three count windows, then the nearer band | 3 × 68 cycles |
| offset search | as reset | five steps of 16 fresh decisions, from the start of reset | about 170 cycles at typical |
| up/down trim | hold, detector off, share_en low except between steps | five forced pulses, from the end of the offset search | about 120 cycles at typical |
| trim wait | as reset | until both searches have ended | up to 120 cycles with a slow oscillator |
| acquisition | modulator runs from cycle 8, hold off and detector on from cycle 16 | loop settles | 200 cycles |
| lock detection | loop closed | 32-cycle windows | from 4 windows |

With band_ovr the band search is skipped and the forced band is used. With trim_ovr the offset
and up/down searches are skipped and the forced codes are used.

The budget from the enabling write, taken from the logic bench at 617.28 MHz with the typical
model (see Results), is as follows.

| Step | Ends at | Budget |
|---|---|---|
| offset search | 3.39 µs | overlapped with band search |
| up/down trim | 5.77 µs | overlapped with band search |
| band search | 6.19 µs | |
| acquisition | 10.25 µs | 4 µs |
| lock detection | 12.80 µs | four windows, 2.56 µs |

The specification allows 20 µs from cold start. A slow oscillator stretches the searches,
because decisions come once a divider period. We ran the bench's lock case at 500.1 MHz with
`+osc_scale=0.45`, which gives a 74 ns divider period in band 4 at modulus 20 (band 0 at the
slow corner gives 67.6 ns). The offset search ended at 5.71 µs, the up/down trim at 8.53 µs,
and the loop locked at 15.12 µs.

### Fresh comparator decisions

Comparator decisions are sampled on the falling edge of `div`, about once every 30 to 70 ns
during the searches, while the searches run on the reference clock. The divider domain counts
high and low decisions in two Gray counters. Only one bit of the pair changes at a divider
edge, so every reference-domain sample holds whole decisions, and the difference of two samples
tells exactly how many decisions came between them and how many were high.

A search step starts its count (`rtl/pll_votes.sv`) when it changes a code or the pump node. The
counts seen in the reference domain lag by three cycles, so the mark is taken four cycles after
the change, and the next decision is dropped as well because it may judge a `share` from before
the change. The step then waits for its number of decisions and keeps the majority. For example,
at 617.28 MHz with band 4 at vmid, one offset step takes 16 decisions at 33 ns plus about
0.25 µs of marks and latency, about 0.7 µs in all.

Both searches below are one module (`rtl/pll_search.sv`) that holds the trial code, the bit
under trial and the votes. The offset search judges its bit and moves to the next one in the
same cycle. The up/down trim judges its bit after the forced pulse and moves on only once the
capacitor has been cleared.

### Comparator offset

With hold and share_en on, both comparator inputs sit at vmid. A binary search on ofs[4:0] runs
from the start of reset beside band search. Each step keeps its trial bit when more than half of
its 16 fresh decisions are high, because a high decision means the threshold is still below
zero. The result lies within one step of the offset.

### Band search

The modulus is held at 20 and the loop at vmid. The divider edges in a 64-cycle window are
counted and compared with the target 64·N/20 through the sign of 320·count − 16·N (N taken to
6 fractional bits). A binary search over the three band bits keeps a bit when the band is slow or
exact. The search measures both neighbours around the target (the fastest band below and the
slowest band above), and the one whose count lies nearer the target is taken. At 617.28 MHz with
the typical oscillator curves, for example, band 4 gives about 38.3 edges against a target of 39.5
and band 5 about 44.5, so band 4 is chosen.

### Up/down trim

The up/down search starts as soon as the offset is known, still beside band search. With hold
on and share_en low, one `pfd_force` pulse turns both pump currents on for 30 ns (a reference
high phase, the low phase and the next high phase), which leaves (Iup − Idn)·30 ns on the sampling
capacitor. A single high phase was tried first, but the switching charge at the pulse's ends then
moved by up to one trim step between seeds. Three fresh decisions
after the pulse then give the sign, and a high majority means up is stronger, so the trial bit
is cleared. share_en is then raised until two fresh decisions have passed, so that the capacitor
returns to vmid. Five such steps set updn[4:0] within one step of balance.

## Lock and loss of lock

Rising divider edges are counted by a Gray counter, which is sampled on the falling reference
edge and again on the rising edge. The rising divider edge is the detector's edge, so in lock it
lies within ±2 VCO periods (4 ns at 500 MHz) of the rising reference edge and the count is
settled about 6 ns before the falling reference edge samples it, or 5 ns at a reference duty of
45%. A window therefore counts exactly. Windows are 32 reference cycles long and follow each
other without a gap.

Four windows in a row of exactly 32 edges set locked. Any later window with another count clears
locked and sets lol, which stays set until it is cleared or the sequence restarts.

Every fourth window the sequencer looks at the signed count error summed since lock detection
began. When it exceeds two edges, the band steps one code toward the error (a slow oscillator
counts low and moves up), the band just left is marked failed and the sequencer waits 200 cycles
(4 µs) before it counts again. The sum is not cleared every four windows, because a band that
falls short by less than 1.6% would never reach three edges in four windows and would stay
unlocked forever. A step onto a failed band or past either end raises band_fail and halts the
sequence with hold on.

The band that the search picks holds the channel only near the temperature at which the search
ran. A large change of temperature afterwards drives the control voltage out of its window, so
the sequencer clears locked, sets lol and steps the band, and the output leaves its channel until
the loop locks again; a step back onto a band left earlier raises band_fail and halts. After such
a change the sequence is to be restarted (CTRL's restart bit with enable high), so that the band
search runs at the new temperature.

A watchdog in the divider domain watches a 2-bit Gray count of reference edges. When eight
divider edges pass without a change, it clears locked and sets lol at once, because a stopped
reference freezes the whole reference domain. Once the reference returns, the sequencer sees the
flag, sets lol and starts a new acquisition, which holds the modulator for eight cycles and so
restarts the gain trim as well.

## Gain trim

The DAD gain is trimmed in lock by a sign-sign LMS in the divider domain (`rtl/gain_trim.sv`).
The decision sampled at the falling edge after divider edge k judges the net charge of edge k − 1,
whose codes were written one edge before that, so the DAD charge q of the codes is delayed by
two edges to meet its decision. A high decision with positive q means the DAD gave too much.

Cycles with |q| ≤ 1 LSB are skipped. Near an integer channel the residue moves slowly, and a q of
one LSB there is the 6-bit truncation itself, so it reads as too much gain at any code.

Each block of 32 used decisions moves the code when the products lean more than 10 one way. The
step starts at 4 codes and halves on a reversal and on a block that does not move. The trim is
done once the step is one code and the code has stayed within one code of where it settled for
four blocks. It fails when four blocks in a row push against code 0 or 31. An integer channel
(FRAC = 0) leaves the code at 16 and reports trim_done at lock, and a channel that gives fewer
than 32 used cycles in 1,024 divider cycles reports trim_done as well, since it has nothing to
trim. The trim runs while locked with trim_en and dad_en set and trim_ovr clear.

## Crossings

| Signal | From | To | How |
|---|---|---|---|
| run, trim_run, dad_en, trim_ovr | ref | div | two-flop synchronizer |
| forced gain | ref | div | two-flop synchronizer, taken when two samples agree (`pll_sync_word`) |
| nint, frac | ref | div | none, they change only while the modulator is held in reset |
| edge count (rising `div`) | div | ref | Gray code, falling then rising reference edge |
| high and low decision counts | div | ref | Gray code, two-flop synchronizer |
| ref_lost, trim_done, trim_fail | div | ref | two-flop synchronizer |
| gain code (read back) | div | ref | two-flop synchronizer, taken when two samples agree (`pll_sync_word`) |
| reference edges (watchdog) | ref | div | 2-bit Gray count, two-flop synchronizer |

## Verification

`rtl/tb/logic_bench.sh` is the `logic` bench. It builds `rtl/tb/tb_logic.sv` around the loop
model (`model/pll_model.sv`) with Verilator, runs each case as its own simulation with the
model's typical parameters (`tests/cases/model_params_tt.txt`) and prints one line a case,
`cases`, `failures`, and then `reset_unknowns` from the reset test. A build failure ends it with a
non-zero exit. With `LOGIC_LOOP=standin` it runs the same cases around `rtl/tb/loop_standin.sv`,
a small idealised loop that builds and runs in under a minute.

The lock cases also print the reference duty as measured on `ref_clk`, and how long the edge
count had been settled before each falling-edge sample in lock and stayed after it. These are
zero-delay figures, so the gate delays come off them. A `STEPS` line in each lock case's log
gives the end of each start-up step, for the record only.

| Case | Stress | Passes when |
|---|---|---|
| lock_530p0, lock_799p9 | none | lock within 20 µs, no lol for 8 windows, trim_done within 40 µs of lock, no trim_fail |
| between_bands | oscillator × 0.957 at 617.28 MHz, which puts the target midway between the centres of bands 4 and 5 | as above |
| lock_617p28 | none | as above, with no lol for 64 windows and updn within one step of the pump's balance at vmid |
| lock_500p1 | the lowest channel, where the divider edge moves up to 4 ns from the reference edge, with `+ref_duty=0.45` for a model that can set the duty | as above, with no lol for 64 windows |
| integer_10p0 | N = 10.0 | as above, gain 16 |
| integer_plus_lsb | N = 10 + 2⁻²⁰ | as above, gain 15 to 17 |
| gain_low | DAD gain × 0.9 | as above, gain 22 to 24 (ideal 23.1) |
| gain_strong, gain_weak | DAD gain × 1.05 and × 0.95 | as above, gain within one code of the ideal (12.95 and 19.37), reached from either side of 16 |
| trim_fail | DAD gain × 0.6 | trim_fail, code 31, no trim_done |
| band_fail | oscillator × 1.7 at 500.1 MHz, which puts the target below band 0 | band_fail, not locked |
| reference_stop | reference stops at 40 µs | locked low and lol high on the ports within 1 µs, and still so 5 µs later |
| oscillator_slow | a channel 1% below the top of band 3, band 3 forced for the first lock and then released, oscillator 2% slow from 30 µs | lol, then lock again in band 4 without band_fail |
| channel_change | 800 MHz (N = 16.0) written NINT first while locked at 617.28 MHz | lock kept through the staged writes, then locked drops, lock again within 20 µs, no range_err |
| range_error | NINT = 16 and then address 4 written while locked at 617.28 MHz | range_err, lock kept, no lol |
| offset_largest | comparator offset −14.5 trim steps | code within one step, vctrl within 10 mV of vmid through band search, lock within 20 µs |

The reset test (`rtl/tb/tb_reset.sv`) runs the whole logic in Icarus with both clocks running. It
counts unknown output bits in reset, at every register address after release, and on each of
400 reference cycles after a start.

The planted fault `tests/faults/logic_trim_sign.patch` brings back a slip we made: a one-bit
signed literal (`1'sb1`) is −1, so every vote enters the trim's sum with the wrong sign and the
code walks to an end.

## Results

The `logic` bench was run with
`JOBS=2 signoff sim -j 1 signoff/pll.toml logic --out build/dev/logic/s2/final2/sim` (Verilator
5.046, Icarus 13, the loop model with `tests/cases/model_params_tt.txt`). It printed
`cases = 17`, `failures = 0` and `reset_unknowns = 0` in 44 s on two cores, most of it the
Verilator build. In the lock cases, lock times count from the enabling write and trim times from
lock. The other cases give simulation time, in which the enabling write ends at 0.49 µs. The
count margin is the smaller of the times the edge count was settled before its falling-edge
sample and held after it. It is a zero-delay figure at a reference duty of 50%, because the
model does not yet take `+ref_duty`.

| Case | Result |
|---|---|
| lock_530p0 | lock 12.80 µs in band 3, trim done 4.06 µs later at gain 16, count margin 6.98 ns |
| lock_617p28 | lock 12.80 µs in band 4, no lol over 64 windows, trim done 3.42 µs later at gain 16, updn 15 against a balance at 16.0, count margin 6.78 ns |
| lock_799p9 | lock 12.80 µs in band 6, trim done 3.34 µs later at gain 16, count margin 7.60 ns |
| lock_500p1 | lock 12.80 µs in band 3, no lol over 64 windows, trim done 3.34 µs later at gain 16, count margin 6.16 ns |
| between_bands | lock 12.80 µs in band 4, trim done 3.42 µs later at gain 16 |
| integer_10p0 | lock 12.80 µs, trim_done at lock, gain 16 |
| integer_plus_lsb | lock 12.80 µs, trim done 10.18 µs later at gain 16 |
| gain_low | gain 24 (ideal 23.1), trim done 4.72 µs after lock |
| gain_strong | gain 13 (ideal 12.95), trim done 4.06 µs after lock |
| gain_weak | gain 20 (ideal 19.37), trim done 4.06 µs after lock |
| trim_fail | lock at 13.29 µs, trim_fail at 18.63 µs with gain 31 |
| band_fail | band_fail at 13.29 µs from band 0 |
| reference_stop | locked cleared and lol set 0.21 µs after the reference stopped at 40 µs, and held for the next 5 µs |
| oscillator_slow | lock at 13.73 µs in band 3, lol at 31.65 µs, lock again in band 4 at 43.33 µs |
| channel_change | no unlocked sample while NINT and the low FRAC bytes were staged, lock again 12.80 µs after the FRAC high byte at 19.45 µs, in band 6, range_err never set |
| range_error | range_err 0.10 µs after the FRAC high byte, lock kept |
| offset_largest | code 30 for −7.25 mV, leaving −0.25 mV against a 0.5 mV step, vctrl within 0.064 mV of vmid in band search |

With the planted fault applied to a copy, `rtl/tb/logic_bench.sh` printed `failures = 6`:
lock_617p28, lock_500p1, gain_low, gain_strong and gain_weak ended with trim_fail, and trim_fail
pushed its code to 0 instead of 31.

`make -C rtl synth` gives 2,853 generic cells, and abc mapped to the typical sky130_fd_sc_hd
library gives 3,003 cells and 29,364 µm² before placement (Yosys with `read_slang`). As an own
check outside the flow, the flattened netlist mapped to ss_100C_1v60 and timed with OpenSTA (no
wires, ideal clocks, 20 ns reference and 12 ns divider clock at 50% duty) had 5.92 ns of setup
slack in the reference domain and 2.36 ns in the divider domain. The asynchronous reset,
unbuffered there, fails its recovery check on the flops of the falling reference edge, which the
flow's buffering must cover. The edge counter on the rising edge of `div` takes its reset from
the divider domain's synchronizer, which releases on the falling edge, so its recovery check
gets only the low time of `div` (1.38 ns of slack in the same setup). Note that `div` is high
for only 2.5 VCO periods, so its low time is at least 5.6 ns at 800 MHz.