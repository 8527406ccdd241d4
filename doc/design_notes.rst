Design notes
============

Each note records a design failure met while building Batrel, its cause and the fix. Figures come from the schematic at the typical corner unless a note says otherwise. Comparator figures come from the ``cmp_trim`` and ``slicer`` benches, array figures from the ``array`` bench, and receiver figures from the ``receiver`` bench, each run with ``signoff sim`` or in the whole sign-off run.

Co-simulation
-------------

Logic livelock under Icarus
   With the logic in d_cosim on Icarus, the assembled blocks did not pass 3 ns of transient in 18 minutes, because ngspice spun in the Icarus shim while the Icarus thread waited. The logic is now built for d_cosim by Verilator (``make logic``), and the same logic runs a 4 us receiver transient in under 4 CPU minutes.

Outputs lost above bit 31
   A d_cosim vector wider than 32 bits loses its upper bits under Verilator, so most selects reached the wrong units. The pin wrapper now drives a 21-bit and a 32-bit vector, and a walking-one stand-in for the logic checks every pin through d_cosim (``make test``).

Kit devices named with m
   The kit's transistors are subcircuits. ``signoff`` renames the devices of the listed leaf cells, but it copies a file that a deck includes as it is, so the slicer's ``m`` device lines failed with "could not find a valid modelname". Every device outside the leaf cells now has an ``x`` name.

Measures on unsaved vectors
   A ``.meas`` on an expression such as ``par('v(a)-v(b)')`` fails once ``.save`` restricts the saved vectors, because ngspice evaluates it on a vector that was never saved. The receiver bench computes its differences with ``let`` in the control section after the run.

Logic outputs in a second analysis
   A first slow-ramp deck ran two transients, and in the second d_cosim drove each logic output low until that output first changed, so the slicer saw az, slc and trk high through the supply ramp and the trim came out as a false code 31. ``slicer_ramp`` runs one transient and finds ready's supply by letting the supply fall until ready falls.

Comparator
----------

Slow decisions
   The sampled gates float at the strobe. The tail falls by about 0.45 V and, through the pair's gate-source capacitance, pulled the gates down by 0.3 V, so a decision took over 10 ns. A 2 fF capacitor from the strobe to each gate returns the charge, and a 1 mV input now decides in about 1.1 ns.

Hysteresis from the SR latch
   The first NAND latch loaded the latch nodes by its own state and gave over 1 mV of hysteresis. Matched inverters now buffer the latch nodes ahead of a NOR latch.

Hysteresis from the pulse gates
   The dp and dn gates sat on the latch nodes, and their floating inner nodes loaded them according to the last decision. Inside the slicer this gave up to 10 mV of offset that depended on the search path. dp and dn now come from a second inverter on each side, which also keeps them from being high together.

Trim in the wrong direction
   The first trim raised the flip point with the code, so the logic's search (a trial bit cleared on a high output) ran away from the answer. A set bit now loads the other side, so a higher code lowers the flip point.

Trim too coarse and on the wrong nodes
   The first trim stepped by 5.4 mV with over 80 mV of range. Each bit now swaps a wide and a minimum MOS capacitor between the two sides, for a step of 1.7 mV and a range of 52 mV. On the stage nodes the trim also sped up its own side's latch node by charge sharing, which reversed the trim inside the slicer, so the trim now sits on the latch nodes.

Slicer decision kept after a full-scale one
   Between compares the slicer's bottom plates floated, and once the top plates had been reset they held the integrator level of the last track. At the next track they stepped to the new level, and the top plates followed them. The comparator resets the top plates only through its always-on low-Vt sample switch and its low-Vt reset switch in series, which sit near cut-off above vcm at ss and 1.7 V, so at the ph1e fall the top plates still carried part of the step, in the direction of the last decision. In ``slicer_memory`` at ss a level 20 mV below the threshold after a full-scale 1 read 1, and a level 20 mV above it after a full-scale 0 read 0, with 37.0 and -64.2 mV between the top plates at the release (run ``final_old_mem``). The bottom plates now stay on the threshold taps whenever the slicer neither tracks nor compares, so a track moves them only by the integrator's distance from the threshold. That alone read every decision right but left 3.05 mV at ss, because the track through standard-Vt switches near mid-rail and the comparator's reset path settled with a time constant near 15 ns. The track switches are now low-Vt, and low-Vt transmission gates reset the top plates straight to vcm in the ph1e of a track or auto-zero period. They are gated by that phase alone, so they are off in power-down. The residue is now -0.08, -0.03 and -0.07 mV at tt, ss and ff with every decision right (run ``final_new``), and the receiver deck at 300 mV reads 8 of 8 at ss with every 0 level at 36 mV or less (run ``out_s300``).

Slicer auto-zero at ss
   In the ``slicer`` bench the bottom plates floated at vcm until the first auto-zero period put them on the taps, and the top plates were reset for only the rest of that ph1e. At ss the first trial bit saw -35 mV between the top plates at its release and the next two about -7.7 and -2.0 mV, so the search ended at code 24 and left -8.0 mV. With the bottom plates held on the taps between compares, the search ends at code 16 and leaves 0.83 mV, with 0.11 mV at tt and 1.55 mV at ff (run ``final_new``).

Sampling array
--------------

Residue of equal samples on bus P
   Equal samples 16 periods apart left up to 19 mV on bus P at tt, in a pattern that followed the carrier's slope. The 0.5 um nfet clamp at mid-rail let plate B follow the preamp, and its resistance times Cs delayed the sampling instant by an amount that depended on vcm and on the slope. vcm sags at start-up while the array's floating nodes charge and takes over a microsecond to recover, so samples 16 periods apart were delayed differently. The compare and keep units were not the cause: two units written in the same period hold the same charge within 0.1 mV. The clamp is now a gate pair (a 2 um low-threshold nfet and a 4 um pfet), and equal pairs leave 0.14 mV with plate B held within 2.8 mV of vcm.

Plate A lagging the preamp
   The pfet sampling switch is starved by its body effect near the preamp's low swing (0.8 V), so plate A lagged the preamp by about 1 ns. An nfet in parallel makes it a gate pair.

Slow share onto bus P
   The 0.5 um standard nfet from plate B to bus P nearly turns off once its side of the bus rises 0.1 V above vcm, so bus P was 10 to 40% short at the fall of samp2. It is now a low-threshold nfet of the same size, which adds no bus P capacitance.

Comparator that never decided on bus P
   With the first comparator, the strobe edge pulled the floating input gates from 0.88 to 0.59 V, so it did not decide on inputs below about 100 mV. The chopper then neither integrated nor dumped, and bus P carried its charge into the next share. The comparator with the strobe boost capacitors decides on 0.1 mV in the array bench.

Array layout
------------

Bus P shorted by the compare units' mapping
   The first LVS of the drawn array found bus_p and bus_n shorted, because each half of the layout script mapped the compare units onto its own nearer bus. The script now joins plate p to bus_p and plate n to bus_n for the compare units, and crossed for the keep units, in both halves.

Samples lost at the sampling edge
   The first extracted array read a transferred pair 63% off its ideal at tt (run ``pair_tt2``). The long plate A wires ran beside the clamp and share lines with about 31 fF between them, and the clamp lines' own 70 to 110 fF delayed the plate B clamp until it opened together with the sampling switches. Plate A now runs between vss shields from the unit to its capacitor, and the clamp lines are spaced apart, which brought the error to -6% (runs ``pair_tt3`` to ``pair_tt8``).

A clamp line beside the next row's plate B
   The arrangement of the row wires moved the pair error between -9% and +10% (runs ``pair_tt9`` and ``pair_tt10``), because a clamp line in the top slot of a row put 0.4 fF into the plate B of the row above, which for a compare unit is its own plate B. A vss shield now fills the top slot.

Sampling capacitance larger than the device
   The met4 cover over each top plate added 2.5 fF between plate A and plate B, so Cs was about 5% larger than the kit device. One via3 column and a met4 held 0.5 um inside capm cut it to 0.8 fF, and the pair error to 1% at tt (run ``pair_tt15``).

Bus P capacitance
   The first drawn bus P measured 153 fF a side, because the bus track ran the whole site beside vcm. Shorter tracks, the track below the switches, the supplies moved out of the centre, the spines trimmed to their last connection and the two share switches placed side by side in each site brought it to 55.2, 56.9 and 53.7 fF at tt, ss and ff against 60 fF. A bus on met5 was no better (130 fF), because Magic's fringe capacitance to the substrate is nearly the same for every metal and met5 must be 1.6 um wide.

Preamp lines of unequal capacitance
   pre_n first carried 198 fF and pre_p 170 fF, because only pre_n ran between two supply tracks. Both now do, with a vss link above pre_p's, and they carry 202 and 206 fF with equal coupling to the phases.

Preamp gain with the drawn wiring
   The drawn array loads each preamp output with about 200 fF of wiring, where the schematic had 30 fF, so the load pole moved down and the gain at 20 MHz fell to 12.18, 12.12 and 11.89 dB at tt, ss and ff (run ``out_extarr2``), below 12 dB at ff. The preamp's differential load capacitor is now 365 fF instead of 450 fF, which gives 12.49, 12.51 and 12.11 dB (run ``out_pre2``). The samples then moved 3.8, 4.7 and 2.8 degrees of carrier off the zero crossings at tt, ss and ff, and the receiver rig's carrier phases were fitted again (runs ``out_fit``).

Receiver CPU time on the extracted array
   The extracted array has 8,087 capacitors, and a 2 us slice of the receiver at tt took 222 CPU s on it against about 134 s on the schematic. Couplings under 0.1 fF that do not touch bus P make up 4,862 of them and 1.9% of the capacitance. The receiver configuration moves them to ground on both nets (``make extract``, ``scripts/lump_couplings.py``), which keeps every net's total capacitance and took the slice to 168 CPU s. The array's own configuration simulates Magic's full extraction.

Receiver figures on the extracted array
   With the extracted array, the slicer's memory fix, the preamp's smaller load capacitor and the refitted carrier phases, the receiver's lowest 1 level moved from 737.5, 724.6 and 703.5 mV to 723.4, 677.1 and 701.8 mV at tt, ss and ff, and its highest 0 level from 5.3, 16.5 and 3.2 mV to 14.2, 30.2 and 11.8 mV (run ``out_r13b`` on the schematic against the whole sign-off run at commit 44630c4). The refit puts the samples back on the zero crossings, which the drawn array had moved them off by 3 to 5 degrees, so it takes back the extra signal that the off-crossing samples gave. At ss the array bench's plate B swing read 62 mV against 5 mV at tt, but that window starts 5 ns after ph1e rises, and the extracted array's sampling switches turn on 4.4 ns after ph1e at ss, so it caught their kick. From 3 ns after they are on, the clamp holds plate B within 9.3 mV of vcm (run ``out_clamp``). The larger drop at ss is not traced yet. The mismatch bench's 1 levels moved by -9 to +17% over the same change. At tt and ff the move came with the symbol edges that each corner now takes from its first window, already on the schematic (runs ``out_mm9``), and at ss the extracted array took about 9% off them. The active power rose from 1.349 to 1.450 mW, because the drawn wiring of the phases (about 400 fF each on ph1, ph1e and ph2) and of the selects is switched every period.

Receiver
--------

Window far from the symbol edge
   With the window's initial phase at sample count 0, the first window started about 0.4 us after the symbol edge at tt, because the sample counter starts after the auto-zero. The initial phase is now 6, which puts the first window one sample ahead of a symbol edge that coincides with the release of pd at tt. The edge search moves the window from there.

Carrier phase off the zero crossings
   A carrier phase computed from the preamp's phase at 20 MHz and the fall of ph1e left the samples about 17 degrees off the zero crossings, which flatters the 1 level. The receiver bench's phase is now set from the pattern on bus P, whose compared samples alternate between zero and a peak when the samples sit on zero crossings. The gate-pair sampling switches moved the effective sampling instant by about 10 degrees of carrier, so the phase was read again after that change.

Carrier phase at ss
   The ss and ff carrier phases were first derived from tt by the preamp's phase at 20 MHz and the fall of ph1e, and a 2.1 us receiver run at ss then read the zero samples of a flipped symbol at 45 to 48 mV against peaks of 225 to 245 mV, 11 degrees off the crossings. The plate-A sampling switches are weak at the preamp's 1.14 V output, so the voltage across a unit's capacitors lags the preamp by 10.4 degrees at ss, 4.8 at tt and 2.8 at ff, and at ss the 100 mV data and the +12 dB interferer slow them by a further 2 to 7.5 degrees, depending on the interferer's level. Each corner's phase is now fitted from the zero and peak samples on bus P in 2.1 us receiver runs and confirmed by a second run: -17 degrees at ss, -34 at tt and -45 at ff. A change to the clock generator moved the receiver's ph1e fall by 0.24 ns at tt (1.7 degrees of carrier), so the phases are read again after any change to the clock generator or the sampling switches.

First window off the premise
   A 300 mV run at tt read every 0 after a 1 at about 276 mV and 3 of 8 bits wrong, and at ff the 0 levels at 100 mV sat 11.6 mV under the threshold. The rig's symbol edges were fixed while the logic's first window follows the corner's ready, so each corner's window sat at a different distance from the edge, and the first integrated slot could take a pair from the previous symbol or the high-pass tail of a flip. The rig now places each corner's edges from that corner's first window, and the deck prints first_window_offset, the window's start against the first sample after the edge. At -1 the guard slot takes the last sample before the edge and the first integrated slot the first sample after it (2.45 us runs at tt, ss and ff, ``out_probe3``).

Window at tt hanging on a fraction of a nanosecond
   With the clock started at enable, ready rose at 81.3 ns at tt and the logic clock 0.3 ns before it (run ``probe2``, tt), so the synchroniser released the logic a whole period later or not depending on sub-nanosecond timing. Two runs of the same deck could then place the window one sample apart, and a mismatch sample could move it. The rig now starts the clock 12.5 ns after enable, a quarter of a carrier period, and takes 90 degrees off each corner's carrier phase, so the samples sit on the same crossings and ready is 12 ns or more from a logic clock edge at tt, ss and ff.

Second decision after a window move
   At ff with 200 mV of data, lock rose at 9.892 us at the window start just after symbol 9 was decided, and the lock decision moved the window two samples later. The new phase put the window back in its slots 14 and 15, so trk rose again and the slicer decided a window with nothing integrated. dout fell at 10.017 us, and bit 9 read on dclk was 0. A move to an earlier phase started the new window in slot 1 or later, and the logic sliced it with 9 to 12 of its 14 samples. A move to a later phase now waits for the new window's own slot 0, with the integrator held in reset and no track, slice or bit clock. A move to an earlier phase is taken one sample a window. The old window's slot 15 then serves as the new window's slot 0, both windows keep their 14 samples, and irst ends at the next rising edge of the logic clock so that slot 1 is integrated. That reset lasts half a period. A window that did not integrate from its slot 1 is not sliced, which also drops the partial first window after start-up, and dclk rises once after each slice. On the sampled-signal model, ``tb_moves`` moves the window by the lock decision (1, 2 and 5 samples later, 1, 2 and 4 earlier) and by tracking (one sample each way). It reads every bit on dclk and checks that each slice had 14 integrated samples. Before the fix every case failed, and the case with alternating data and a move of two samples later read bit 9 as 0, as the receiver did. After it, no case loses, repeats or misreads a bit.

Comparisons in the control language
   ``let correct = (bit2 < half) + ...`` in a control section made ngspice read ``<`` and ``>`` as redirections, so the bench printed no bit count after an 8-minute run. The deck uses the operators ``lt`` and ``gt``.

Power-down bench
----------------

Operating point of the logic as kit cells
   With the 2,103 cells of the synthesised logic (21,755 MOSFETs) in the power-down deck, ngspice's default Sparse 1.3 solver was still in dynamic gmin stepping after 10 minutes, when the run ended with exit code -9. The deck now selects KLU (``.option klu``), which reached the operating point by true gmin stepping and finished the 500 ns run in 10.7 minutes. The inputs of the copied cells sit on the receiver's own nodes, and the bench prints their highest levels in power-down. lclk and ready stay low, and the sign and slicer outputs stay at the supply, so every input is static.

Power-down deck out of memory
   With the present search the routed logic grew from 3,447 to 4,847 cells (34,927 FETs), and the power-down deck, which carried a whole copy of it, was stopped with exit code -9 in the fresh-clone CI at commit 223b0a7, which gave the bench's 20-minute limit as the cause. A standalone run at tt and 70 C with a 60-minute limit reached 22 GB and was stopped by the kernel's out-of-memory killer after 15 minutes, before its transient began. The kit's FET models sit inside subcircuits, which ngspice copies for every instance: 800 inverters took 1.08 GB in ngspice's hs mode, about 0.7 MB a FET, so the whole copy cannot fit in the machine's 24 GB. The deck now takes the logic as one kit cell for each cell type and pin state in power-down (3,671 cells in 210 states), with the state of every net from a gate-level run of the routed netlist in Icarus with pd high, and weighs each cell's current by its count. Every register is held by its asynchronous reset or set in power-down, so the states need no clock. On a slice of 150 cells the weighed cells and a whole copy agree within 0.01% (``tests/netlist/test_pd_cells_kit.py``). The deck now withholds its total when a receiver pin to the logic is more than 0.1 V from the level the state was taken at, and it runs in about 70 CPU s and 2.5 GB.

Sense sources in the power-down deck
   Zero-volt sources in series with each block's supply made gmin stepping fail, or left an operating point from which the first time step failed, and one whole run was lost. The bench senses each block through a 1 Ohm resistor instead, which adds no branch and drops microvolts at these currents.

Corners
-------

Chopper switches off at ss
   A standard 1 um nfet with both ends at vcm measured 80 kOhm at ss and 0 C (5 kOhm at ff), so in the 9 ns that the chopper then had, bus P kept 40% of a large pair at the end of ph2, and the array bench read unequal pairs 16.3% off. The four chopper switches are now 3 um low-threshold nfets (4.5 kOhm at ss), and the dump pair 1.5 um ones. Their gates sit at 0 V while the chopper holds, so they add no leakage. With the integrator behind the chopper, the array bench at ss now leaves 0.7% of a pair on bus P at the end of ph2, against 46% with the old switches (runs ``arr8_ss`` and ``arr_oldchop_ss``).

Transfer window set by the bias
   The strobe came from a quarter-period delay starved by the bias current through an 80 fF capacitor. Resistor, capacitor and transistor corners all moved it the same way, so it rose 7.6 ns into ph2 at ff and 19 ns at ss and left the chopper 9.8 ns to move the pair onto Cf at ss (4.2% left on bus P). The strobe and the comparator's sampling switch now follow ph2 through five long-channel inverters, whose delay varies only 1.4 to 1 between ss and ff: the strobe rises 10.1, 12.4 and 8.7 ns into ph2 at tt, ss and ff, and the transfer window is 17.1 ns at ss (array bench with the integrator).

Logic clock on the strobe
   The same starved delay made the logic clock, whose falling edge moves the write selects, trk and irst. It fell 0.6 ns after the strobe at tt and 2.8 ns before it at ff, so those drivers switched during a decision. lclk now comes from gclk through six long-channel inverters and falls 4.9, 6.0 and 4.3 ns after the strobe at tt, ss and ff. The starved stages also floated in power-down and drew 0.99 uA at tt and 70 C (33 uA at ff), which the chain does not.

Slicer auto-zero under other conditions than a decision
   During auto-zero the reset switches held the comparator's gates at vcm through the strobe, while in a decision the gates float on the top plates and take the strobe's kick. The trim found under the first condition did not hold under the second, which left 5.2 mV at ss and -3.3 mV at ff in the slicer bench. An auto-zero period now runs exactly like a decision, with the bottom plates on the threshold taps and the top plates released at the fall of ph1e.

Slicer trim taken on a rising supply
   The auto-zero ran once, when ready rose, and ready rises at about 1.3 V on a 1 ms supply ramp at ss and 0 C. The logic now checks the trim in slot 7 of every window, a ph2 in which the slicer neither tracks nor compares, and steps the code by one after two checks that agree. At its flip point the code moves between two neighbouring codes, one step every two symbols.

Slow share onto the rising side of bus P
   The low-threshold share nfet measured 690 kOhm with both ends 125 mV above vcm at ss and 0 C, so the rising side of bus P crept for 20 ns. A minimum low-threshold pfet beside it gives 35 kOhm there and adds about 0.3 fF a unit to bus P. Without it the array bench reads unequal pairs 19.7% off at ss (run ``arr_nop_ss``), with it 7.5%.

vcm pushed up at start-up
   With the integrator in the array bench, equal pairs left 8.8 mV on bus P at ss in the first microsecond. The integrator's switched-capacitor common-mode feedback pushed vcm from 0.85 to 0.91 V while its outputs settled, the low-threshold plate-B clamps weakened at the higher vcm, and plate B followed the preamp by up to 39 mV instead of 15 mV, so the early samples did not cancel the later ones. The bias ladder now has 1 kOhm units (vcm source 7.8 kOhm instead of 32 kOhm, 43 uA more), and the residue is 2.0 mV (run ``arr8_ss``).

Latch settled inside one step
   In ``slicer_ramp`` with steps of 0.35 ns or longer, ngspice stepped over the strobe edge and the slicer's latch settled inside a single step, so the auto-zero after a release at ss ended anywhere from code 2 to 25. That bench holds the step to 0.25 ns, which agrees within one code with 0.1 ns.

Latch flipped by the integration method
   At ff with mismatch the slicer read a 1 level 86 mV above the threshold as a 0, and its auto-zero ended at code 0 in one seed. The latch had decided correctly and then flipped back. The decks set ``xtrtol=7`` for speed, and the trapezoidal rule then took 0.5 ns steps through the regeneration. With Gear's method at the same tolerance every decision was right, and against a trapezoidal run at the default XSPICE tolerance (runs ``mmgear_ff`` and ``mmtight_ff``, ff seed 2) the trim codes differed by at most 2 and the end-of-window levels by at most 7 mV of 186 mV. The receiver rig now selects Gear's method.

Open at the corners
-------------------

With these changes the mismatch bench reads 4 of 4 bits in every seed at ss and ff, with 1 levels 51 to 152 mV above the threshold and 0 levels 83 to 111 mV below it (runs ``mmf_ss`` and ``mmf_ff``). Still open are the OTA offset's tenth mismatch sample (-3.95 mV at tt against 3 mV), the first unequal pair after the integrator leaves reset in the array bench at ss (7.5% off), and the trim's slow walk after a slow supply ramp (about 40 us at ss). They stand in ``signoff/pending`` with their figures.

Real-number model
-----------------

First bit after lock from the old window
   On the model at ss with block-simulated parameters, 4 of 48 lock runs read 999 of 1,000 bits, and every error was the first bit read on dclk after lock rose. The lock decision moves the window at a window start, but the window just sliced had been placed before the move, and its bit came out with lock already high. The lock pin now rises with the bit of the first window that began integrating after the lock decision, and the search itself keeps its internal lock state as before. The same run then read 1,000 of 1,000 bits in every case with lock within 22.9 symbols (model runs ``lock_ss`` and ``lock_ss2``, parameters from the ``model_parameters`` run at ss).

Integrator step fitted away from zero
   The integrator's step was first fitted as g (|d| + r s) + o on pairs 20 and 100 mV apart. At tt the intercept came out at -3.5 mV a sample while the equal pair stepped -0.2 mV, so the model ended a 0 at -47 mV against -4.6 mV on transistors, although its 1 levels agreed within 6.4% (agreement run ``agree2``). A 0 integrates differences near zero, so the fit now weights the equal pair ten times.

Signs of unflipped symbols at zero crossings
   With the samples on the carrier's zero crossings and the sign comparator's offset below its noise, the signs of an unflipped symbol are random, so m[n] is 1 about four times in ten and a transition moves the window count by only about 5. A search tuned on placeholder parameters (summed scores over four phases, a relative margin, tracking from the same estimate) could not both lock within 24 symbols and stay unlocked on an idle carrier, and on the slow corner's block-simulated parameters it locked in 38 symbols against 21 for the landed search, so it was not taken. The idle-carrier case stays listed.

Noise at 16 dB Eb/N0
   At 16 dB Eb/N0 at the pins the sampled noise is about as large as the sampled data, and the integrator sums absolute differences, so a 0 collects as much as a 1 and passes the fixed threshold. On the model at ss nearly every 0 read as a 1 (54,076 of 100,000 bits correct). The front end's noise bandwidth of about 40 MHz would have to fall near 8 MHz for the stretch row, which a first-order high-pass and a load pole cannot give.

Logic bench
-----------

Window wandering after lock
   With tracking from the scores of the window's phase and its two neighbours, the window wandered up to 6 samples late after lock on the model at ss (14 of 48 lock runs beyond one sample, run ``ss_base``), although every bit was read. At the carrier's zero-crossing placement the score profile after lock is flat noise, so a neighbour's score beats the window's own by chance. Three attempts were recorded. A drift toward the centre of the scan's top plateau held fewer windows within one sample (17 to 32 of 48 at tt). A lean, the early neighbour's score increment less the late one's, summed with a leak of 1/32 a symbol, stepped the window at a limit of 48 but settled it 2 samples late (13 of 48, run ``ss_lean``), because it compared the neighbours of the window's phase and not of the score peak that the window sits on, one sample later. Taken about the peak it held 40 of 48 (run ``ss_lean2``), but half a sample late. The landed lean weighs the early side 9/8 and steps at 64, which holds 40 of 48 within one sample, lock within 22.85 symbols and every one of the 1,000 bits in each run (run ``ss_v8``), and the logic bench's failures fell from 2,281 to 969 before the misses were listed (run ``lb_v8``). A limit of 96 or 128 kept the window still but never corrected a window that the lock decision had placed 2 samples late, because the lean's steady value with the leak stays below the limit there. The remaining misses come mostly from the lock decision's own placement. Two later variants were tried on the logic bench and not taken: a limit of 32 for the first 31 symbols after lock cut the bench's failures from 969 to 768 with the same ten cases failing (run ``lb_v8b``), and a leak of 1/64 gave no fewer (run ``lb_v8d``). At 200 ppm the window sat 2 samples late for 160 symbols after lock and again for 90 symbols later in the run, where the lean's slope two samples off is too shallow to reach the limit quickly.

Lock late and wrong bits with the edge between sampling instants
   With the symbol edge a quarter, half or three quarters of a sample off the 62.5 ns grid, the model at ss (committed parameters of the logic bench) locked after up to 33.7 symbols, and 12 of 512 runs read one wrong bit after lock at 100 mV. Three causes were found in the logic's signals at each window start. A single sign change m[n] comes as often from noise on a carrier zero crossing as from the data, so at the zero-crossing placement the score profile kept side peaks within the lock margin, and with the sign comparator's offset at 0 mV instead of 0.88 mV the same runs locked as late as 58.7 symbols. The lock's transition count was taken at the window's own phase, far from the edge, so a clear peak still waited for it. A move to an earlier phase stepped one sample a window while lock rose, so the windows on the way straddled two symbols. The scores now count runs of two changes (m[n] and m[n-2]), which noise makes a quarter of the time, the lock decision takes the sum of five neighbouring scores and counts transitions at the best phase, and it jumps to a target two or more samples earlier at once, giving up one bit before lock. Lock rises only with a window on its target. The 512 runs then lock within 20.04 symbols with no wrong bit, and within 17.35, 17.04 and 14.91 symbols with the comparator's offset at 0, -2 and 2.5 mV, again with no wrong bit. Runs of two changes alone still locked after 37.1 symbols and with the sum of three scores after 29.9, and a correction of 3 samples read wrong bits at 100 mV from early windows. Tracking keeps the single-change lean, which settles the window about one sample earlier than the lock decision places it, so 7 logic bench cases still list windows 2 samples off.

Outputs unknown before the first clock
   The reset test first counted every output as unknown in every case. With pd high from time zero, rst_async never rises in simulation, so the registers stay X until the first lclk edge, and the bench looked at the outputs before it. The bench now looks from 1 ns after reset takes hold (a rising rst_async or the first lclk rise with rst_async high), and at every change after that.

Records
-------

Mismatch samples looked for one folder too high
   The record writer looked for the 30 mismatch samples of ``make array-mismatch`` one folder above where ``signoff sim`` writes them, so even a complete run would have been written up as 30 samples not run. Its tests had used a made-up folder layout. The writer now reads the runner's runs folder, and its tests use the real layout. The first 30-sample run was also stopped after 24 samples, and ``signoff sim`` removed its folder when stopped, so the record was run again whole (124.8 CPU minutes).

Plot runs in one folder
   ``make plots`` first ran the agreement and model benches into the same ``signoff sim`` output folder, and the second run emptied the folder before the integrator plot read it. Each run now has its own folder.
