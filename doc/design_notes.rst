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

Receiver
--------

Window far from the symbol edge
   With the window's initial phase at sample count 0, the first window started about 0.4 us after the symbol edge at tt, because the sample counter starts after the auto-zero. The initial phase is now 6, which puts the first window one sample ahead of a symbol edge that coincides with the release of pd at tt. The edge search moves the window from there.

Carrier phase off the zero crossings
   A carrier phase computed from the preamp's phase at 20 MHz and the fall of ph1e left the samples about 17 degrees off the zero crossings, which flatters the 1 level. The receiver bench's phase is now set from the pattern on bus P, whose compared samples alternate between zero and a peak when the samples sit on zero crossings. The gate-pair sampling switches moved the effective sampling instant by about 10 degrees of carrier, so the phase was read again after that change.

Comparisons in the control language
   ``let correct = (bit2 < half) + ...`` in a control section made ngspice read ``<`` and ``>`` as redirections, so the bench printed no bit count after an 8-minute run. The deck uses the operators ``lt`` and ``gt``.

Power-down bench
----------------

Operating point of the logic as kit cells
   With the 2,103 cells of the synthesised logic (21,755 MOSFETs) in the power-down deck, ngspice's default Sparse 1.3 solver was still in dynamic gmin stepping after 10 minutes, when the run ended with exit code -9. The deck now selects KLU (``.option klu``), which reached the operating point by true gmin stepping and finished the 500 ns run in 10.7 minutes. The inputs of the copied cells sit on the receiver's own nodes, and the bench prints their highest levels in power-down. lclk and ready stay low, and the sign and slicer outputs stay at the supply, so every input is static.

Open at the corners
-------------------

The receiver reads 7 of 8 bits at ss and 6 of 8 at ff in the first whole sign-off run. At ff the 0 level reaches 106 mV against a 118.7 mV threshold. The bias ready flag rises 25 ns earlier there than at tt, which may start the first window one period earlier, so that a 0 after a 1 integrates a flipped carrier peak. This is not yet confirmed. At ss the integrator's 0 levels stay near 12 mV, but one of them was sliced as a 1, and the slicer's auto-zero search stops 5.2 mV from the threshold in its own bench. At ss the short transfer window also leaves charge on bus P for the next share (unequal pairs 16.3% off in the array bench). These misses stand in ``signoff/pending`` with their figures.

The mismatch bench at 30 mV shows the same corners failing in another way. At ff every end-of-window level clears the threshold by 81 mV or more in all three seeds, yet the slicer reads 1 0 0 0 for the bits 0 0 1 1, and its auto-zero ends at trim codes 0, 8 and 10 where tt ends at 16. At ss seed 2 misses both 1s with 16 mV of margin at the integrator. The slicer's auto-zero and the timing of its decision at the corners are therefore examined first when the corners are closed.
