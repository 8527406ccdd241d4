Design review
=============

The plan of Batrel was reviewed before design work by readers who had no part in it, and the first landing was reviewed again by simulation. A second review of the plan added five cases. Each finding is kept here with its severity, the fix, its status on the schematic and the test or run that covers it. A status of *open* means that the test named is not built yet, and the item stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - ID
     - Severity
     - Failing case and fix
     - Status
     - Test or run
   * - DR1
     - high
     - A window one sample early took a flipped carrier peak of the next symbol into a 0, which passed the threshold at 100 mV. Guard samples at both ends of the window are compared but dumped to vcm.
     - Guards built in the logic and the chopper. At tt the receiver runs with the window one sample early. The early and late sweep at ss and ff is open.
     - ``receiver`` bench (window one sample early, tt). Make target for early and late at 0 and 45 degrees: open.
   * - DR2
     - high
     - The first edge search tied over four phases and locked blind. Whole windows are scored, the plateau centre is taken less a correction, lock needs evidence and a margin, and a leak lets the window track after lock.
     - Rules built in the logic. Not tuned: the model that would tune them is not built.
     - Model lock and bit runs over every edge position and carrier phase: open.
   * - DR3
     - high
     - The logic was reset by the pd pin alone, so a supply ramp with pd low never reset it, and a pd edge near a clock edge split the counters. The reset is pd or not ready, through a two-flop synchroniser on the gated clock, and every array pointer comes from one counter.
     - Built.
     - ``bias_start`` case B (supply ramp with pd low). Icarus reset test and the 16-point pd release: open.
   * - DR4
     - high
     - The plan's CPU estimate assumed a quarter of the real time points. A 1 us slice is timed first, and long runs become make targets.
     - A 1 us slice of the receiver at tt took 58.6 CPU s. CI with the mismatch, power and powerdown benches took 18.0 minutes of wall time and 110 CPU minutes.
     - README, receiver slice at tt.
   * - DR5
     - medium
     - The first reference samples were taken while the bias started. The ready flag holds the logic in reset, auto-zero runs first, symbol 1 is left to start-up.
     - Built. The receiver's first counted bit is a 0 after a 1 with the interferer at its peak at enable. At tt the preamp tail is within 0.003% of its final current at the first array write, eight periods after ready.
     - ``receiver`` bench. ``bias_start`` prints the tail at 62.5, 125 and 187.5 ns after pd falls and its error at the first array write.
   * - DR6
     - medium
     - Bus P keeps the OTA offset through every chopper reversal, which lowers the 1 level. The OTA offset is held to 3 mV (3 sigma) by area and Cp to 60 fF.
     - Sized. With mismatch at 30 mV (three seeds) the 1 level at tt stays 83 mV or more above the threshold. At ss it falls to 98 to 146 mV against 104 to 109 mV, so the corner misses the row (pending).
     - ``mismatch`` bench (row weak_input_mismatch). The 30-sample make target: open.
   * - DR7
     - medium
     - The OTA loop was checked only while integrating. ``ota_loop`` reports the least margin of the integrate, hold and reset states.
     - Met at tt, ss and ff in the first landing's review.
     - ``ota_loop`` rows.
   * - DR8
     - medium
     - 100,000 error-free bits at 16 dB Eb/N0 needs a noise bandwidth near 8 MHz. The stretch row is expected to stay unmet.
     - Open.
     - ``model_noise`` and the Eb/N0 sweep: open.
   * - DR9
     - low
     - The budget overstated the 1 level, understated the OTA offset in the 0 level, and let the sign comparator's kickback return to bus P. The comparator's gates are reset to vcm in ph1.
     - Built in the comparator.
     - ``cmp_trim``, and the level printouts of the ``receiver`` and ``mismatch`` benches.
   * - DR10
     - low
     - The logic draws about 200 uA, not 100 uA.
     - Measured at tt: the logic draws 0.274 mW (152 uA) from its synthesised netlist and gate-level activity, and the whole receiver 1.26 mW against 3.4 mW.
     - ``power`` bench (row active_power).
   * - DR11
     - low
     - The preamp's phase at 20 MHz moves about 15 degrees over corners, so one carrier phase does not put samples on zero crossings everywhere.
     - Set at tt from the receiver's bus P pattern. ss and ff open.
     - Preamp AC bench at every corner: open.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - ID
     - Severity
     - Failing case and fix
     - Status
     - Test or run
   * - R1
     - medium
     - The receiver bench used one carrier phase for every corner. Each corner's phase comes from a preamp AC bench and the sampling instant.
     - tt set. ss and ff open.
     - Preamp AC bench at every corner: open.
   * - R2
     - medium
     - The chopper's transfer runs from the strobe to the end of ph2, a window that shrinks where the OTA is slowest.
     - Open. The array bench shows unequal pairs 16.3% off at ss and 6.6% at ff, because bus P still holds 75 mV at the next share.
     - ``array`` bench at ss (row array_pair_error). Transfer window and settling error at ss: open.
   * - R3
     - medium
     - The slicer's auto-zero runs once, at whatever supply ready rises on.
     - Open (second review, case 2).
     - Slow-ramp receiver run: open.
   * - R4
     - medium
     - Power-down current was never measured.
     - Measured at tt and 70 C: 1.39 uA against 2 uA, of which the logic as kit cells draws 0.026 uA. The receiver's 1.36 uA is not yet divided among its blocks.
     - ``powerdown`` bench (row powerdown_current). The share of each analog block: open.
   * - R5
     - high
     - The logic's own sampled-signal bench failed to lock for some edge positions and made bit errors with PRBS data.
     - Open. The edge search is tuned on the model, which is not built.
     - Model lock runs and the logic bench: open.
   * - R6
     - low
     - The common-mode feedback node settles over about 11 periods (715 ns against 1,000 ns).
     - Met.
     - ``cmfb`` rows.
   * - R7
     - high
     - d_cosim on Icarus livelocked in the receiver. The logic runs under Verilator.
     - Fixed.
     - ``receiver`` bench at tt, and the pin-order test.
   * - R8
     - medium
     - Any XSPICE device lowers trtol to 1 and ``.tran 0.1n`` forces ten points a nanosecond. The receiver runs at ``.tran 1n`` with xtrtol=7.
     - Compared at tt. The bench's settings read the 1 levels 1.6 to 1.7% low and the 0 levels up to 5.3 mV low, at 11.9 against 41.7 CPU minutes.
     - Tight and fast receiver runs at tt (README).
   * - R9
     - high
     - A d_cosim vector over 32 bits loses its upper bits under Verilator. The outputs are split into a 21-bit and a 32-bit vector.
     - Fixed.
     - Pin-order test (walking one through d_cosim).
   * - R10
     - medium
     - Equal samples left up to 20 mV on bus P, and the clamped plate B followed the preamp.
     - Fixed at tt: equal pairs leave 0.14 mV and plate B stays within 2.8 mV of vcm. The cause was the clamp's resistance, not the compare and keep units.
     - ``array`` bench, rows array_equal_residue and array_pair_error.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - Case
     - Severity
     - Failing case
     - Status
     - Test or run
   * - 1
     - high
     - With data in pairs (0011), an isolated bit change gives count differences that add to 16 for every phase, so a signed or linear score is flat and the search never locks. The logic now accumulates a quarter of the squared count difference, which peaks where the window edge sits on the symbol edge.
     - Squared score built. On the sampled-signal bench with the carrier at 0 degrees, 0011 data locks from all 16 edge positions in 7 to 13 symbols, and makes no bit error after lock over 60 symbols. Alternating data still fails to lock from 3 edge positions (R5).
     - ``make search``. The model's runs at 22.5 and 45 degrees and the logic bench's 0011 checks: open.
   * - 2
     - medium
     - On a 1 ms supply ramp, ready rises near 1.1 to 1.2 V and the slicer's single auto-zero keeps a trim taken at too low a supply.
     - Open. The premise holds: on that ramp at ss and 0 C, ready rose at 1.32 V. The slicer's trim after the ramp is not run yet.
     - Slow-ramp run printing the final slicer offset: open.
   * - 3
     - medium
     - After lock, a long run of 0 bits leaves only noise in the score, and the tracking rule can walk the window off the symbol while lock stays high. The logic now steps only after a set number of detected bit changes and with a margin over the current phase.
     - Rule built. Not run.
     - Model run of 1,000 zeros with noise, then data: open.
   * - 4
     - high
     - Without a drawn and extracted array, every row passes on estimated parasitics, and a bad floorplan would be found late.
     - Open.
     - Array layout, its configuration of kind analog and its extracted bench: open.
   * - 5
     - medium
     - A start-up that relies on an edge can stay at zero current on a slow supply ramp with pd low. The bias has a static start-up branch that injects current while pd is low and the core is idle.
     - Holds for the bias. With pd low and a 1 ms ramp to 1.7 V at ss and 0 C, the bias raised ready at 1.32 V (788 us) and a replica of the preamp tail settled at 272 uA, in a run of the bias alone outside the project's benches. ``bias_start`` itself has a 1 us ramp and a forced zero-current case, not yet the 1 ms ramp.
     - ``bias_start`` with a 1 ms ramp at ss and 0 C: open.
