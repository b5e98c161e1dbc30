Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second set of cases
was raised later against the same plan. Each row gives the failing case, its severity, the fix now in
the design (or the reason for none), and what covers it. "Not built yet" names what will cover it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - Fixed DAD arrays leave their gain mismatch multiplying an unshaped e3. With 1% per element the
       floor sits within 3 dB of the in-band quantization noise.
     - high
     - Arrays are paired and swap codes every cycle, so each array's error is at least first-order
       shaped.
     - ``tb_mash`` in ``make rtl-test`` (code mapping and pair swap). Model ``cancellation`` row
       with 1% unit mismatch at ten seeds (missed, listed).
   * - 1
     - At 617.28 MHz with e3 = 0.75, 0.25, 0.50 the DAD adds 243 fC to the detector's 122 fC instead
       of cancelling it, and a full scale of Icp leaves a gain of 2.
     - high
     - Arrays carrying e[n] and e[n-2] take inverted codes so the DAD sources q, and each array's
       full scale is Icp/2.
     - DAD bench: charge per LSB of each array, with sign, against Icp*Tvco/64 at each corner.
       Logic bench of the alignment between DAD code and accumulated divider phase.
   * - 2
     - The first filter gave 39 degrees and 2.7 MHz with 4 to 5 dB of peaking, because C3 exceeded C2.
     - high
     - Closed-loop bandwidth aimed at 1.95 MHz, zero and C2 pole six times from crossover, third pole
       about twenty times, C3 under C2/4, detector delay in the model.
     - Model ``bandwidth`` and ``phase_margin`` rows at every corner.
   * - 3
     - 385 x 1.3 = 500.5 MHz and 1140 x 0.7 = 798 MHz miss both ends, and binary bank steps leave a
       gap between the top two bands.
     - high
     - Each band tunes by at least 1.30 across 0.55 to 1.25 V and the bands span 291 to 1093 MHz
       at typical.
     - ``vco`` bench rows ``vco_fmin``, ``vco_fmax``, ``band_overlap`` at every corner, and the own
       rows at ss, -40 C and ff, 125 C.
   * - 4
     - A 32-cycle count at modulus 20 cannot tell adjacent bands apart, so about half of starts at
       617.28 MHz end in a band that tops out below it.
     - high
     - Nearer of the two bands around the target, 64-cycle windows, one band step toward the count
       error after a failed lock, band_fail once both neighbours failed.
     - Logic bench cases ``lock_530p0``, ``lock_617p28``, ``lock_799p9`` and ``between_bands``.
       Model ``lock_time`` row.
   * - 5
     - Reference-bounded windows see divider edges dithered by 2 Tvco, so only about half count
       exactly 32 in lock.
     - high
     - Gray counter in the div domain sampled on the falling reference edge.
     - Logic bench cases ``lock_617p28`` and ``lock_500p1``, which watch lol for 64 windows after
       locked rises and fail on any sample of it.
   * - 6
     - With the DAD charge 1 to 3 Tvco after the detector charge and the comparator sampling at
       3 Tvco, the trim settles at 0.27 to 0.71 of the right gain.
     - high
     - ``win`` opens one VCO period before the divider edge the detector sees, so both charges are
       centred alike.
     - Divider bench (window timing). Model ``trim_time`` row. The sampled filter and the
       5-period window of the third review replaced this timing.
   * - 7
     - A 1% up/down mismatch folds quantization noise 9.7 dB below the uncancelled level.
     - high
     - Up and down agree within 0.3% over the used window at every corner, and the DAD offset source
       is slaved to a replica array.
     - ``cp`` bench rows ``pump_matching`` and ``pump_matching_mismatch``. Model ``cancellation``
       and ``jitter`` rows.
   * - 8
     - A filter that meets bandwidth and margin passes 46 to 57 ps of uncancelled noise, so 12 dB of
       cancellation misses 15 ps.
     - medium
     - Residual quantization budgeted at 8 ps, so cancellation must reach 17 dB.
     - Model ``jitter`` row at 500.1 and 617.28 MHz, with the budget by source in ``doc/noise.md``.
   * - 9
     - On an integer channel q is always zero and comparator offset walks the trim code to a rail.
     - high
     - Cycles with q = 0 are skipped, and an integer channel keeps mid scale and reports trim_done.
     - Logic bench cases ``integer_10p0`` and ``integer_plus_lsb``.
   * - 10
     - A stopped reference freezes the reference domain with locked asserted.
     - high
     - A div-domain watchdog clears locked after eight divider edges with no reference edge.
     - Logic bench case ``reference_stop``.
   * - 11
     - The transistor loop may need 150 to 300 steps a VCO cycle, 30 to 120 minutes a corner.
     - medium
     - Step count and wall time measured on the first typical run, with the two-run form where the
       whole run exceeds 30 minutes.
     - ``loop`` bench and the CPU time in the README.
   * - 12
     - Modulus 7 occurs at N just under 11, a 12.7 ns cycle, not 14 ns.
     - low
     - Frequency plan corrected; the 12 ns div timing still covers it.
     - Divider bench at moduli 7 to 20. Flow ``div_period`` row: the flow is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAD window is centred on the divider edge, but the detector pulse runs from that edge to the
       reference edge, so their centroids differ by q*Tvco/2. Equal charges then leave a dipole of
       Icp*Tvco^2*q^2/2 on the pump node, an unshaped q^2 term. At 617.28 MHz with k = 0.565 per volt
       and C2 = 5.4 pF it moves the oscillator by about 0.0085 cycles per unit q^2, which is as large as
       the uncancelled noise at 1 MHz offset. A model that sums charge per cycle passes the row.
     - high
     - Sampled filter (third review, row 13): both charges collect on Cs, which is shared with the
       filter once a cycle after both pulses have ended.
     - Model ``cancellation`` row, whose model times every pulse as it occurs (missed, listed).
       ``loop`` bench row ``share_clearance``.
   * - 2
     - With the target just out of a band's reach, each 32-cycle window counts 31 or 32 edges, so a
       rule that acts only on a difference of two leaves locked high on a wrong clock and never steps
       the band.
     - high
     - Any window without exactly 32 edges clears locked and sets lol, and the band steps on the
       signed error summed over four windows, with settling time after each step.
     - Logic bench case ``oscillator_slow`` (oscillator 2% slow at the end of its range).
   * - 3
     - If the DAD codes were registered on the divider edge, they would change about 1 ns into a
       window that stays open 2 ns after that edge, an error of 0.25*(q[n+1] - q[n]).
     - high
     - Handled by the timing of the logic. It clocks on the falling edge of ``div``, which falls with
       ``win`` 2.5 VCO periods after the detector's edge, and its codes change about 0.7 ns later,
       at least 2 periods before the next window opens.
     - ``loop`` bench: ``code_changes_in_window`` counts code changes inside a window or within
       0.3 ns after it, on transistors, at every corner (row ``dad_code_hold``).
   * - 4
     - The 0.3% up/down agreement was asked of nominal devices only. A 2% random mismatch raises the
       folded term from -24 to -7.5 dB, and the static phase error row does not see it.
     - high
     - Over ten fixed seeds at typical the untrimmed pump spans -2.7 to +3.3% (sigma 1.7%), ten
       times the limit, so the pump has a 5-bit up/down trim in 0.25% steps, set by the logic with
       forced pulses.
     - Rows ``pump_matching`` (nominal, every corner) and ``pump_matching_mismatch`` (ten seeds at
       tt, ss and ff after the trim search).
   * - 5
     - One trim step moves the comparator input by about 0.4 mV at q = 1, so a 10 mV offset leaves
       the correlation at zero for any gain error under 22%, and the trim does not converge.
     - high
     - The comparator has a 5-bit offset trim in 0.5 mV steps, searched by the logic before the
       gain trim, and the model's trim and cancellation runs carry the comparator's offset.
     - Logic bench case ``offset_largest``. Model ``trim_time`` and ``cancellation`` rows.

Third review
------------

The first closed loop was read as netlists and waveforms and rerun, and the plan was changed
(sampled filter, trims). The rows keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The DAD window centred on the divider edge leaves a q^2 dipole against the detector pulse. An
       event-accurate loop simulation gives only 4.3 to 7.4 dB of in-band reduction with ideal arrays.
     - high
     - Sampled filter: Cs at ``pump`` and a ``share`` switch to ``filt`` once a reference cycle after
       every pulse has ended.
     - Model ``cancellation`` row, whose model times every pulse (still missed, listed). ``loop``
       bench row ``share_clearance``.
   * - 14
     - Cs swings about 100 mV within a cycle at 500 MHz, and about 730 fF of switched internal nodes
       carry a q-dependent charge to dump (about 15 ps of jitter by hand estimate).
     - high
     - The DAD window encloses every detector pulse (5 VCO periods, 2.5 each side of the divider
       edge), full scale Icp/5 per array, pump internal nodes kept small.
     - The ``qsweep`` deck (pump, DAD and Cs, 17 values of q), run inside the model bench's
       characterization at every corner. Its curve shows a sign(q) step of about 3 fC, which the
       model carries. The window deck (``benches/swing.py``) measures the 0.52 to 0.60 pF of
       switched nodes behind the DAD's pump switches, which the model also carries.
   * - 15
     - With the reference running and the ring at modulus 20 the detector fires into the held pump
       node, so the offset trim walks to a rail.
     - high
     - Detector enable and force inputs. ``share`` is gated while held.
     - Logic bench start-up cases (offset code at the end of the search).
   * - 16
     - A background up/down trim needs 5,000 to 10,000 cycles a step.
     - high
     - Foreground search with up and dn forced on together for 10 ns with ``share`` open.
     - ``cp`` bench search per sample (row ``pump_matching_mismatch``) and the logic bench.
   * - 17
     - Kvco/f at the top of the window gives 1.43 to 1.44 MHz.
     - high
     - Filter refitted to the measured k and the share pole.
     - Model ``bandwidth`` and ``phase_margin`` rows at the lock points and the window's ends.
   * - 18
     - 64 decisions a step and 16 steps to a rail take 20.5 us for the comparator offset.
     - medium
     - Binary search through reset and band search.
     - Model ``lock_time`` row and the logic bench case with the largest offset.
   * - 19
     - Pump up/down mismatch spans -2.7 to +3.3% over ten seeds.
     - high
     - 5-bit up/down trim, 0.25% steps, searched with 30 ns forced pulses. The replica has four
       units of every device and the sink switches are 1/0.3 um.
     - ``pump_matching_mismatch`` after the search, ten seeds at tt, ss and ff (one ss seed still
       misses, listed).
   * - 20
     - The static phase error bench left the DAD idle, hiding -230 to +158 ps.
     - high
     - The bench fires the DAD with the codes of q = 0 through a real 5-period window.
     - ``static_phase_error``.
   * - 21
     - The static phase error bench held the pump at 0.9 V only.
     - medium
     - The bench runs at both ends and the middle of the control window (0.55, 0.9 and 1.25 V),
       which covers the lock voltage of every channel in any band.
     - ``static_phase_error``.
   * - 22
     - DAD units matched at 2.1%, not 1%.
     - medium
     - Units of two w = 1, l = 20 devices in series at 0.3125 uA, 0.31 to 0.42% measured at tt.
     - Unit Monte Carlo in the ``dad`` bench and row ``dad_pair_matching`` (ten samples a corner
       in CI, missed and listed).
   * - 23
     - Differences between arrays 1 and 4 and between arrays 2 and 3 are shaped to first order only.
     - medium
     - Those pairs are interdigitated in the layout (drawn blocks).
     - Model ``cancellation`` with independent unit errors. ``dad_pair_matching``.
   * - 24
     - The ring stays dead from a latched common-mode state at ss.
     - medium
     - Latches at half the main inverter. All bands start from the latched state at every corner.
     - Row ``vco_startup`` (supply ramp and every band switch, every corner).
   * - 25
     - Benches took ideal reference currents and vmid.
     - low
     - The bias block in every bench.
     - The benches themselves.
   * - 26
     - Icarus 13 rejects the modulator.
     - medium
     - No continuous assignment to one element of a variable array.
     - ``reset_test``.
   * - 27
     - The divider latency is written in six places with two values.
     - low
     - One definition in the logic's package, read by every file and script.
     - Logic bench alignment case.
   * - 28
     - DAD array pairs short pump to dump through their overlap.
     - high
     - Shorter overlap delay and larger window switches, found by simulation.
     - ``dad`` bench charge per code and ``dad_pair_matching``.
   * - 29
     - k*Icp spreads about +-21% over corners against +-15% budgeted.
     - medium
     - R1 raised to 3.07 kOhm and C1 lowered to 260 pF, which keeps the zero and centres the
       bandwidth in its window over corners. Once the model carried the DAD's switched nodes,
       which keep about 18% of each pulse's charge off Cs, R1 went to 3.59 kOhm and C1 to 222 pF.
       With the oscillator's weighted feed (row 48) R1 is 3.45 kOhm and C1 244 pF.
     - Model ``bandwidth`` and ``phase_margin``.
   * - 30
     - The ring's current feed gives 39 to 48 ps of jitter inside the loop.
     - high
     - Feed gate filtered by 1 MOhm and 20 pF (pole near 4 kHz) with a bypass for start-up,
       fixed mirrors at l = 4, tuning mirror ratio 2.53. The feed alone gives 3.24 ps at tt
       (``vco_noise`` bench, ``.noise``, schematic, dev run on the tuning mirror at l = 1).
     - Model ``jitter`` with the noise budget by source.
   * - 31
     - The oscillator bench loaded the ring with an estimate of the divider.
     - low
     - The bench loads the ring with ``mmd`` and ``outbuf``.
     - ``vco`` rows.
   * - 32
     - The oscillator in the loop runs about 2% slower at a given control voltage than the bench's
       characterisation.
     - medium
     - The cause was the 8 fF wire estimates on ``outp`` and ``outn`` in the core, which the
       bench's deck left out (2.5% at tt). The characterization now takes the oscillator's lines
       from the core itself, and the loop bench takes its preset and its settling run's
       oscillator from that characterization.
     - ``model_agreement`` (met at every corner once the model carried the DAD's switched nodes
       and the settling run's codes were delayed as the logic steps them).

Review of the calibrated loop's implementation plan
---------------------------------------------------

Before the sampled filter, the trims, the reference-domain logic and the loop model were built,
their implementation plan (block ports, the divider's window and share timing, the trims'
sequences, the model) was reviewed against the specification alone, by hand calculation, small
kit decks and a sampled-data loop model. Numbers continue the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - A StrongARM clocked by ``share`` with its inputs at the lock voltage does not decide within
       4 ns at 0.55 and 0.7 V common mode at ss, -40 C, 1.71 V (NMOS pair), and a PMOS pair fails at
       0.9 and 1.25 V. The share switch closes 0.2 ns after the clock.
     - high
     - Not mended. ``trimcmp`` keeps an NMOS pair with a 5-bit offset trim, and its bench runs at the
       CI corners only (ss is hot there). A sampling front end referred to vmid is the proposed cure.
     - Listed under ``crossings`` in the pending list, to be run at ss, -40 C, 1.71 V.
   * - 34
     - The Gray edge counter changed on div's falling edge, 0.25 ns before the falling-reference
       sample at 500.1 MHz with q near -2, so about 1% of windows would miscount in lock.
     - high
     - The counter counts div's rising edges, about 6 ns from the sample.
     - Logic bench case ``lock_500p1`` (64 windows).
   * - 35
     - The plan's gain-trim rule raises the gain when the pump is left high on a positive q.
     - medium
     - The logic already lowers the gain when the decision agrees with the sign of q. The plan's text
       was wrong.
     - Logic bench cases ``gain_strong`` and ``gain_weak``.
   * - 36
     - The plan tied the code inversion to arrays 1 and 4, but the pair swap moves the positive terms
       to arrays 2 and 3 on alternate cycles.
     - medium
     - The logic already inverts whichever array carries a positive term. The plan's text was wrong.
     - ``tb_pll_div`` checks q against the four codes on every cycle.
   * - 37
     - The share pole raises the bandwidth by 8 to 10%, so the window end with Kvco/f 16% high reaches
       2.54 to 2.68 MHz.
     - medium
     - Filter refitted with the share pole (R1 3.07 kOhm, C1 260 pF, C2 2.9 pF, Cs 2.35 pF), which
       gave 1.624 to 2.326 MHz over channels, window ends and corners in the CI run of d78b753.
     - Model ``bandwidth`` row at the lock points and the window's ends.
   * - 38
     - With one draw in eight below 12 dB, the worst of ten seeds fails the cancellation row 74% of the
       time.
     - medium
     - Not changed. Rotating the four arrays through the four roles would shape the 1-4 and 2-3
       differences as well, and is kept as the next attempt if element mismatch limits the row.
     - Model ``cancellation`` row, ten seeds.
   * - 39
     - A stopped reference freezes the synchronizers that carry locked and lol.
     - medium
     - locked and lol are cleared and set from the div-domain watchdog without the reference.
     - Logic bench case ``reference_stop``.
   * - 40
     - Decisions arrive once a divider period, so a reference-domain majority votes mostly on stale
       decisions.
     - medium
     - A Gray count of decisions crosses with them and only fresh decisions are counted.
     - Logic bench case ``offset_largest`` and the start-up budget in the logic notes.
   * - 41
     - A ten-cycle transistor run cannot show a phase step's response.
     - medium
     - ``model_agreement`` compares the model with the settling run over 1 us.
     - ``model_agreement`` (13.7, 19.1 and 12.0% at tt, ss and ff against 20%).
   * - 42
     - The divider's modulus capture instant was not specified against the new retiming depth.
     - low
     - The modulus register loads on its own ``load`` signal at the cycle boundary.
     - ``divider_moduli``.
   * - 43
     - At 799.9 MHz the window ends 0.27 ns after the latest pulse at tt, and a longer reset delay at ss
       cold would leave 0.12 ns.
     - low
     - Not changed.
     - ``share_clearance`` at the CI corners; the cold slow crossing is listed under ``crossings``.
   * - 44
     - The CI budget counts the characterization twice (model and loop benches).
     - low
     - The loop bench runs a shorter characterization without the q sweep and the noise runs.
     - CI time in the README.
   * - 45
     - An offset source that ignores the gain code leaves 62.5 ps of static phase error a code at
       500 MHz.
     - low
     - The offset source is slaved to a full-array replica biased from the same gain-scaled line.
     - ``static_phase_error`` (gain code 16 only).
   * - 46
     - Writing NINT and FRAC byte by byte applies an out-of-range division between writes.
     - low
     - NINT and FRAC are staged and applied together when the FRAC high byte is written.
     - Logic bench cases ``channel_change`` and ``range_error``.

Review of the oscillator's weighted feed
----------------------------------------

The ring's fixed current was changed to sum the bias unit and a threshold reference. That change
was reviewed against the specification alone, with the feed and bias netlists as proposed (the
reference then gave 84% of the feed's diode current), by operating points, ramps, steps and
`.noise` of the feed and a linear loop model. Numbers continue the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - Band 7 at 1.25 V reached 657 MHz at ss, -40 C, 1.71 V, because the fixed ring current
       followed the beta multiplier alone.
     - high
     - A Vgs/R reference summed into the feed's diode.
     - ``vco_fmax_cold``, ``vco_fmin_hot``.
   * - 48
     - The pump follows the beta multiplier and the ring the weighted sum, so Icp*R1*k is no
       longer a ratio: 1.00, 1.20 and 0.88 of tt at tt, ss and ff, and 0.65 to 1.22 with the
       crossings of R and C against the transistors.
     - high
     - The reference's share was cut to 44% and R1 and C1 refitted (3.45 kOhm, 244 pF). Feeding the
       pump from the same sum was tried on the tuning curves and spread the corners wider, because
       Kvco/f at ss falls faster than the current ratio.
     - Model ``bandwidth`` and ``phase_margin`` at tt, ss and ff. The loop at the crossings is
       listed under ``crossings``.
   * - 49
     - The reference's own loop had 38 to 44 deg of margin, and a 0.5 uA step into its follower's
       gate overshot by 33 to 50%.
     - low
     - Its dominant-pole capacitor went from 0.2 to 1 pF, after which the step overshoots by 3 to
       11% at tt and at ss and ff at both ends of the temperature range.
     - A dev step run of the feed only.

Finding after the weighted feed
-------------------------------

Found by an AC run of the feed alone, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - Static Kvco hid the tuning mirror's pole (l = 2): 44.9 deg at ss (model, dev runs).
     - medium
     - Mirror at l = 1, ratio 2.53; C3 0.66 pF, R3 8.6 kOhm.
     - Model ``phase_margin`` with the feed's AC response.

Finding on the documents
------------------------

Found while reading the design for its use, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - Documents silent on supply ramp and temperature drift after band search; static phase error
       shown unsettled.
     - medium
     - README and logic document: 1 µs ramp, wait before enabling, restart after a large
       temperature change, second-cycle read.
     - None; documents only.
