Design review
=============

The plan of Batrel was reviewed before design work by readers who had no part in it, and the first landing and the corner work were reviewed again by simulation. A second review of the plan added five cases. Each finding is kept here with its severity, the fix, its status on the schematic and the test or run that covers it. A status of *open* means that the test named is not built yet, and the item stands in ``signoff/pending``.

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
     - Met. Guards built in the logic and the chopper. The receiver runs with the window one sample early at tt, ss and ff, and prints first_window_offset (-1). With the first window one sample early and one sample late and the carrier at 0 and 45 degrees from the zero-crossing placement, the receiver read 8 of 8 bits at 100 mV in all eight runs at ss and ff, with a least margin of 76.9 mV against the 107.1 mV threshold (ss, early, 0 degrees), on the extracted array (``make window-offset`` at commit d1add49, ``records/window_offset.txt``).
     - ``receiver`` bench (window one sample early, every corner). ``make window-offset``.
   * - DR2
     - high
     - The first edge search tied over four phases and locked blind. Whole windows are scored, the plateau centre is taken less a correction, lock needs evidence and a margin, and a leak lets the window track after lock.
     - Rules built in the logic. The scores count runs of two sign changes, and the lock decision takes the plateau of the sum of five neighbouring scores less a correction, counts transitions at that phase and jumps to it. On the model at ss the search locks from the 16 grid edges at 0, 22.5 and 45 degrees, and from the 64 edge positions with the carrier up to 67.5 degrees at 30 and 100 mV, within 24 symbols and reads every bit after lock (bench ``model``, figures in the README). After lock the window's first integrated sample is within one sample of the edge in 42 of the 48 grid runs and 283 of the 512 others, and ranges from 2 samples early to 4 late (committed parameters of the logic bench), so that part of the fix is still open (search_window_error). The logic bench runs the idle carrier, 0011 data, a single transition, 1,000 zeros with noise, a 200 ppm offset and both resets on the model at ss. An idle carrier still makes the search lock, and 0011 data with no preamble locks late or keeps the window late from three edge positions at the zero-crossing placement. These stay listed misses (rows search_idle_lock and review_case_1 in ``signoff/pending``).
     - ``model`` bench (rows model_lock and model_bits at ss). ``logic_bench`` (rows logic_bench, logic_bench_checks, its listed misses).
   * - DR3
     - high
     - The logic was reset by the pd pin alone, so a supply ramp with pd low never reset it, and a pd edge near a clock edge split the counters. The reset is pd or not ready, through a two-flop synchroniser on the gated clock, and every array pointer comes from one counter.
     - Built. The logic bench's reset cases, pd low from time zero and ready pulled low for 500 ns in a run, leave no output unknown after reset and every output at rest while in reset (``logic_bench``, row logic_reset, 0 unknown outputs).
     - ``bias_start`` case B (supply ramp with pd low). ``logic_bench`` reset cases. ``make startup-phase``: pd released at 16 points over one clock period at tt, with no pointer error in any run (every written and read period checked, first integration at 1,644 to 1,707 ns, ``records/startup_phase.txt``, commit d1add49, extracted array).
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
     - Sized, and measured on the schematic. The ``mismatch`` bench prints the 0 and 1 levels, the threshold and both margins for each seed. The OTA's input offset, read in reset with ten mismatch samples in the ``cmfb`` bench, stays within 1.4 mV in nine samples and reaches -3.95 mV at tt in the tenth, so 3 mV at 3 sigma is not met (row ota_offset, pending). Bus P measures 53.7, 55.8 and 51.7 fF a side at tt, ss and ff by AC (``bus_cap``, row bus_p_capacitance), against 60 fF, and plate B of the two sharing units adds about 8 fF more by estimate.
     - ``mismatch`` bench (row weak_input_mismatch), ``cmfb`` (row ota_offset), ``bus_cap`` (row bus_p_capacitance). ``make array-mismatch``: 30 mismatch samples of the extracted array, sign comparator, chopper and integrator at ff over a 0 and a 1 at 30 mV all hold, with least margins of 93.3 mV on the 0 and 45.8 mV on the 1 (``records/array_mismatch.txt``, commit ea85805). The record runs at ff only, so the ss case of the finding is covered by the ``mismatch`` bench's three seeds alone.
   * - DR7
     - medium
     - The OTA loop was checked only while integrating. ``ota_loop`` reports the least margin of the integrate, hold and reset states.
     - Met at tt, ss and ff in the first landing's review.
     - ``ota_loop`` rows.
   * - DR8
     - medium
     - 100,000 error-free bits at 16 dB Eb/N0 needs a noise bandwidth near 8 MHz. The stretch row is expected to stay unmet.
     - Confirmed on the model. At 16 dB Eb/N0 the integrated absolute noise passes the fixed threshold, so the slicer reads nearly every 0 as a 1 and almost half the bits are wrong (54,076 correct of 100,000 at ss). The stretch row is printed and stays unmet.
     - ``model_noise`` (stretch row, ss). ``make ber`` for the sweep: no error over 100,000 bits from 26 dB up, 0.46 at 16 dB.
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
     - Done. The preamp's phase at 20 MHz into the array is -13.0, -20.4 and -4.3 degrees at tt, ss and ff, and the phase across a writing unit's capacitors -17.8, -30.9 and -7.1 degrees. Each corner's carrier phase (-34, -17 and -45 degrees) is fitted from the zero and peak samples on bus P in 2.1 us receiver runs, which puts the zero samples within 0.5 degrees of the crossings at ss and ff and 1.8 degrees at tt (runs ``final2_ss``, ``final_ff`` and ``final2_tt``).
     - ``preamp_ac`` at every corner (row preamp_gain). The mismatch bench at ss at 0 and +-10 degrees: open (review_dr11_phase_sweep in ``signoff/pending``).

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
     - Done, as DR11. The preamp's phase and the ph1e fall explain 7.4 of the 18.4 degrees between tt and ss, and the phase across the unit's capacitors 13.1 of them. The rest is the extra lag of the sampling switches under the data and interferer swing at ss.
     - ``preamp_ac`` at every corner, printing gain, phase and sampled phase at 20 MHz, the high-pass corner, the 1 MHz rejection and the sampling delay.
   * - R2
     - medium
     - The chopper's transfer runs from the strobe to the end of ph2, a window that shrinks where the OTA is slowest.
     - Fixed. The strobe now follows ph2 through long-channel inverters, and the chopper switches are low-threshold nfets (a standard 1 um nfet measured 80 kOhm at ss). With the integrator behind the chopper, the array bench at ss gives 17.1 ns from the strobe to the end of ph2 and leaves 0.67% of a pair on bus P there, against 9.8 ns and 4.2% with the old strobe and 46% with the old switches. Unequal pairs still read 7.5% off at ss, from the first pair after the integrator leaves reset (the others about 2%).
     - ``array`` bench, figures strobe_to_ph2_end_ns and transfer_left_pct at every corner (run ``arr8_ss``), row array_pair_error (pending).
   * - R3
     - medium
     - The slicer's auto-zero runs once, at whatever supply ready rises on.
     - Partly fixed, still open. On a 1 ms ramp with pd low, ready rises at 1.27, 1.32 and 1.21 V at tt, ss and ff. The logic now checks the trim once a symbol and steps it by one code after two agreeing checks, which reaches the full-supply code only about 40 us after ready at ss (1.1 mV off), and 4.5 us after ready the slicer is still 20 to 26 mV off.
     - ``bias_start`` case D (1 ms ramp) at every corner. ``slicer_ramp``, bias, clock generator, slicer and logic on a quasi-static 1 ms ramp, run with ``signoff sim`` outside the whole run.
   * - R4
     - medium
     - Power-down current was never measured.
     - Measured and mended. Each block's supply runs through its own 1 Ohm sense resistor. At tt and 70 C the clock generator drew 0.99 of 1.39 uA, because its bias-starved delay nodes floated near 1.4 V in power-down (33 uA at ff). The long-channel inverter chain that replaced them holds every node, and the array's 20 units and 40 select drivers draw 0.29 uA. The new figures are in the README. The logic's share now comes from one kit cell for each cell type and pin state of the routed logic in power-down, weighed by count, because a whole copy no longer fits in memory; 0.045 of 0.572 uA (CI at commit cb56827, schematic with the extracted array).
     - ``powerdown`` bench, each block's share (row powerdown_current).
   * - R5
     - high
     - The logic's own sampled-signal bench failed to lock for some edge positions and made bit errors with PRBS data.
     - Met on the model at ss for the preamble of alternating bits then PRBS data, from every edge position (see DR2 and R16). The logic bench checks every bit read with lock high against the bit sent, in 32 cases of every pattern, and its only bit failure is the bit lost while ready is low in reset_ready_falls. Its 7 listed misses are window, lock-time and idle-lock failures (see DR2).
     - ``model`` bench. ``logic_bench``.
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
     - Compared at tt. The bench's settings read the 1 levels 1.6 to 1.7% low and the 0 levels up to 5.3 mV low, at 11.9 against 41.7 CPU minutes. At ff with mismatch the trapezoidal rule at xtrtol=7 flipped decided comparator latches, so the receiver decks now use Gear's method, which matched a run at the default tolerance at ff (seed 2) on every decision, within 2 trim codes and 7 mV of 186 mV, at about 1.6 times the CPU time.
     - Tight and fast receiver runs at tt (README), and runs ``mmgear_ff`` and ``mmtight_ff`` at ff.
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
   * - R11
     - medium
     - The corners count as closed only once each block's shortest bench has run at the crossings of the supply, temperature and passive ranges.
     - Run once outside CI: ss at 1.7 V and 0 C with high and with low passives, ff at 1.7 V and 70 C, and ff with high passives. Phase margin, CMFB settling, bias start-up, mux resistance, equal-pair residue and bus P capacitance hold at every crossing. Misses are listed in ``signoff/pending``: the OTA offset's tenth sample, the slicer's auto-zero at ss, unequal pairs at ss, and two comparator runs at ngspice's default tolerance (the comparator benches now set reltol=1e-4).
     - ``make crossings``, results in ``crossings/results.txt``.

Review of the corner work
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - ID
     - Severity
     - Failing case and fix
     - Status
     - Test or run
   * - R12
     - high
     - CI took 222 CPU minutes on 8 cores, over 110 of the 120 minutes that a 2-core machine has. The receiver decks solve by KLU, and the benches are cut by measurement.
     - Partly met. KLU gave every decision of Sparse 1.3 and every level within 3.7 mV in 0.7 of the time at tt, ss and ff (runs ``out_sparse`` and ``out_klu``). The power bench runs 2.6 us and the power-down bench 250 ns. With the extracted array, whose couplings under 0.1 fF the receiver configuration moves to ground, the whole CI took 22.3 minutes and 146.6 CPU minutes on 8 cores, and the array's own sign-off 2.9 CPU minutes more, against 160. A second fresh-clone CI at commit 23bc7fb took 195.9 CPU minutes, every run about 30% slower on the same machine, so the budget stays listed as ci_cpu_budget.
     - README, table of bench CPU times and the CI run's wall and CPU time.
   * - R13
     - high
     - The rig's symbol edges were fixed while the first window follows the corner's ready, so at 300 mV the first integrated slot took a pair of the previous symbol and read every 0 after a 1 at about 276 mV at tt. The rigs place each corner's edges from its first window, and the clock starts 12.5 ns after enable so that ready sits at least 12 ns from a logic clock edge at every corner.
     - Fixed. The receiver deck prints first_window_offset = -1 at tt, ss and ff, and reads 8 of 8 bits at 100 and at 300 mV at every corner (runs ``out_r13b`` and ``out_s300``, schematic). Lock did not rise within the 10 us in these runs. In the review's runs it rose only with moved edges at ss and ff and moved the window in directions that do not follow the edge. The search is now tuned on the model (R5), and the whole receiver at tt from enable with the present search locks after 9.41 symbols and places the first window after lock on the edge (``make search-lock``, commit c3477d0).
     - ``receiver`` bench at every corner (first_window_offset and every level). The 300 mV runs with ``signoff sim``, recorded in the README. ``make search-lock``: the whole receiver at tt from enable through an alternating preamble at 300 mV locked after 9.41 symbols, read all 12 bits whose dclk came after lock, and placed the first window after lock at offset -1, its guard slot on the last sample before the edge (``records/search_lock.txt``, commit c3477d0, extracted array, 74.0 CPU minutes).
   * - R14
     - high
     - The slicer's bottom plates floated between compares and its top plates kept the last decision's charge at ss, so every 0 after a full-scale 1 read 1 at 300 mV.
     - Fixed. The bottom plates stay on the threshold taps whenever the slicer neither tracks nor compares, the track switches are low-threshold, and low-threshold transmission gates reset the top plates straight to vcm in the ph1e of a track or auto-zero period. ``slicer_memory`` read two wrong decisions and -64.2 mV of top-plate residue at ss on the old slicer, and reads every decision right with -0.08, -0.03 and -0.07 mV at tt, ss and ff on the new one (runs ``final_old_mem`` and ``final_new``, schematic). The receiver deck at 300 mV at ss reads 6 of 8 with the old slicer and 8 of 8 with the new one (runs ``out_s300old`` and ``out_s300``). The same change brought the slicer's auto-zero at ss from -8.0 to 0.83 mV.
     - ``slicer_memory`` at every corner (rows slicer_memory_decisions and slicer_memory_residue). The receiver deck at 300 mV at ss.
   * - R15
     - high
     - A move of the window to a later phase sliced a window a second time and overwrote its bit. A move to a later phase now waits for the new window's own slot 0, a move to an earlier phase goes one sample a window, only a full window is sliced, and dclk rises once for each bit.
     - Fixed in the logic. ``tb_moves`` reads every bit on dclk through moves of 1, 2 and 5 samples later and 1, 2 and 3 earlier by the lock decision and by tracking after steps of the symbol timing, with no lost, repeated or wrong bit. A lock decision two or more samples earlier jumps to its target and gives up one bit before lock, which the bench counts apart. The lock case claimed at 4 samples earlier moves 3, and the five tracking cases end one sample from their claimed move, so these six are listed misses. The receiver deck reads its bits on dclk.
     - ``tb_moves`` in ``make test``, ``receiver`` bench.
   * - R16
     - high
     - Edge between sampling instants: lock after 33.7 symbols, and 12 of 512 runs read a wrong bit after lock. Fixed by scoring runs of two changes and jumping to the target.
     - Met (20.04 symbols, no error).
     - Rows model_lock_between_edges, model_bits_between_edges.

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
     - Squared score built, partly met. On the model at ss with the landed logic, 0011 data with no preamble locks from edges 0, 250, 500 and 750 ns at 45 degrees and from 500 ns at the zero-crossing placement within 24 symbols and reads every bit after lock. From 0 and 250 ns at the zero-crossing placement lock rises after 27.6 and 25.9 symbols, and from 0, 250 and 750 ns the window stays 2 to 3 samples late. These three cases are listed misses (review_case_1 in ``signoff/pending``).
     - ``logic_bench``, pairs cases.
   * - 2
     - medium
     - On a 1 ms supply ramp, ready rises near 1.1 to 1.2 V and the slicer's single auto-zero keeps a trim taken at too low a supply.
     - Confirmed and still open. ready rises at 1.21 to 1.32 V. With one auto-zero the trim ended at code 31 at ss and left -17.9 mV at 1.7 V. With the check once a symbol the trim settles about 40 us after ready at ss, too slow to serve the first bits.
     - ``slicer_ramp`` and ``bias_start`` case D.
   * - 3
     - medium
     - After lock, a long run of 0 bits leaves only noise in the score, and the tracking rule can walk the window off the symbol while lock stays high. The logic now steps only after a set number of detected bit changes and with a margin over the current phase.
     - Partly met on the model. With 1,000 zeros at 26 dB Eb/N0 at the pins after lock and then 200 PRBS bits, the window does not walk and every bit is read, but the lock decision places it 2 samples early and it stays there, so the case is a listed miss (``logic_bench``, case zeros_after_lock, model at ss). The case is not run on transistors.
     - ``logic_bench``, case zeros_after_lock.
   * - 4
     - high
     - Without a drawn and extracted array, every row passes on estimated parasitics, and a bad floorplan would be found late.
     - Answered with the drawn array. It passes DRC and LVS, and its extracted bus P measures 55.2, 56.9 and 53.7 fF a side at tt, ss and ff against 60 fF, with a transferred pair within 1.7% of its ideal. The estimates were low for the preamp lines, which carry about 200 fF a side against 30 fF and cut the preamp's gain at ff below 12 dB until its load capacitor was reduced. The receiver benches now simulate the extracted array.
     - ``signoff/sc_array.toml`` (DRC, LVS, extraction, rows bus_p_parasitic and pair_error), and every receiver row on the extracted array in ``signoff/batrel.toml``.
   * - 5
     - medium
     - A start-up that relies on an edge can stay at zero current on a slow supply ramp with pd low. The bias has a static start-up branch that injects current while pd is low and the core is idle.
     - Holds. With pd low and a 1 ms ramp, ready rises at 1.27, 1.32 and 1.21 V at tt, ss and ff, and the preamp tail ends within 0.001% of its final current. From the forced zero-current state at full supply the tail starts at 0.1 to 0.3 uA and settles in 43 to 71 ns.
     - ``bias_start`` cases C and D at every corner.
