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
     - Logic bench of the code mapping (pair swap alternates). Model ``cancellation`` row with 1%
       mismatch and a swap-off case: not built yet.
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
       twelve times, C3 at most C2/5, detector delay in the model.
     - Model ``bandwidth`` and ``phase_margin`` rows: not built yet.
   * - 3
     - 385 x 1.3 = 500.5 MHz and 1140 x 0.7 = 798 MHz miss both ends, and binary bank steps leave a
       gap between the top two bands.
     - high
     - Each band tunes by at least 1.30 across 0.55 to 1.25 V and the bands span about 370 to
       1190 MHz at typical.
     - ``vco`` bench rows ``vco_fmin``, ``vco_fmax``, ``band_overlap`` at every corner.
   * - 4
     - A 32-cycle count at modulus 20 cannot tell adjacent bands apart, so about half of starts at
       617.28 MHz end in a band that tops out below it.
     - high
     - Nearer of the two bands around the target, 64-cycle windows, one band step toward the count
       error after a failed lock, band_fail once both neighbours failed.
     - Logic bench cases at 530.0, 617.28 and 799.9 MHz: not built yet.
   * - 5
     - Reference-bounded windows see divider edges dithered by 2 Tvco, so only about half count
       exactly 32 in lock.
     - high
     - Gray counter in the div domain sampled on the falling reference edge.
     - Logic bench case holding lock for 64 windows: not built yet.
   * - 6
     - With the DAD charge 1 to 3 Tvco after the detector charge and the comparator sampling at
       3 Tvco, the trim settles at 0.27 to 0.71 of the right gain.
     - high
     - ``win`` opens one VCO period before the divider edge the detector sees, so both charges are
       centred alike.
     - Divider bench (window timing). Model ``trim_time`` row: not built yet.
   * - 7
     - A 1% up/down mismatch folds quantization noise 9.7 dB below the uncancelled level.
     - high
     - Up and down agree within 0.3% over the used window at every corner, and the DAD offset source
       is slaved to a replica array.
     - Charge-pump bench (mismatch curve). Model ``cancellation`` and ``jitter`` rows: not built yet.
   * - 8
     - A filter that meets bandwidth and margin passes 46 to 57 ps of uncancelled noise, so 12 dB of
       cancellation misses 15 ps.
     - medium
     - Residual quantization budgeted at 8 ps, so cancellation must reach 17 dB.
     - Model ``jitter`` row at 500.1 and 617.28 MHz: not built yet.
   * - 9
     - On an integer channel q is always zero and comparator offset walks the trim code to a rail.
     - high
     - Cycles with q = 0 are skipped, and an integer channel keeps mid scale and reports trim_done.
     - Logic bench cases at N = 10.0 and 10 + 2^-20: not built yet.
   * - 10
     - A stopped reference freezes the reference domain with locked asserted.
     - high
     - A div-domain watchdog clears locked after eight divider edges with no reference edge.
     - Logic bench case that stops the reference: not built yet.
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
     - Divider bench at moduli 7 to 20. Flow ``div_period`` row: not built yet.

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
     - Not fixed. The proposed cure is a sampled filter: both charges collect on a capacitor that is
       connected to the filter at a fixed reference phase after both pulses end. It changes the pump
       and filter architecture and needs the same review.
     - Still open, listed as ``review_dad_centring`` in the pending list. The loop model must time the
       pulses as they occur, not sum charge per cycle.
   * - 2
     - With the target just out of a band's reach, each 32-cycle window counts 31 or 32 edges, so a
       rule that acts only on a difference of two leaves locked high on a wrong clock and never steps
       the band.
     - high
     - Not built yet. The lock detector will treat any window without exactly 32 edges as loss of
       lock, and band stepping will use the signed error summed over several windows with settling
       time after each step.
     - Logic bench case with the oscillator 2% slow at the end of its range: not built yet, listed as
       ``review_lock_tolerance``.
   * - 3
     - If the DAD codes were registered on the divider edge, they would change about 1 ns into a
       window that stays open 2 ns after that edge, an error of 0.25*(q[n+1] - q[n]).
     - high
     - Already handled by the timing of the logic. It clocks on the falling edge of ``div``, three VCO
       periods after the detector's edge and two after ``win`` closes, so the codes are steady while
       the window is open. The DAD's pump side closes about 150 ps after ``win`` falls.
     - ``loop`` bench: ``code_changes_in_window`` counts code changes inside a window or within
       0.3 ns after it, on transistors, at every corner (row ``dad_code_hold``).
   * - 4
     - The 0.3% up/down agreement was asked of nominal devices only. A 2% random mismatch raises the
       folded term from -24 to -7.5 dB, and the static phase error row does not see it.
     - high
     - Not fixed. With nominal devices the pump holds 0.21% at every corner, but over ten fixed seeds at
       typical it spans -2.7 to +3.3% (sigma 1.7%), ten times the limit. Sizing cannot close a factor of
       ten, so an up/down current trim is needed.
     - Rows ``pump_matching`` (nominal, every corner) and ``pump_matching_mismatch`` (ten seeds at
       typical, listed as a miss in the pending list).
   * - 5
     - One trim step moves the comparator input by about 0.4 mV at q = 1, so a 10 mV offset leaves
       the correlation at zero for any gain error under 22%, and the trim does not converge.
     - high
     - Not built yet. The trim control will include a slow offset loop or an auto-zero phase, and the
       model's trim and cancellation runs will carry the comparator's mismatch offset.
     - Listed as ``review_trim_offset`` until the trim and its model exist.
