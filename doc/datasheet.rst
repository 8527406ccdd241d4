Batrel datasheet
================

Batrel is a non-coherent DPSK data receiver for a retinal-prosthesis implant on SKY130. It recovers 1 Mb/s data on a 20 MHz carrier that it subsamples at 16 MHz, beside the implant's 1 MHz power-link interferer at up to 12 dB above the data. One symbol lasts exactly one interferer period, so a sample and the sample 16 periods earlier see the same carrier phase and the same interferer value. The receiver subtracts each such pair on a switched-capacitor array, takes the sign of the difference with a StrongARM comparator, and lets a chopper steer the difference into a fully differential integrator, which then holds the sum of absolute differences over the symbol. A symbol with a phase flip integrates to a large level and one without to nearly zero, and an auto-zeroed slicer compares the level against VDD/16. The logic searches for the symbol edge, places the integration window and reads the bit out on dout and dclk.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. The blocks other than the sampling array are simulated as schematics with the kit's device models, junction areas and estimated wire loads. The array is simulated as extracted from its layout (capacitance only).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, 0 to 70 C
   * - rf_p, rf_n
     - analog in
     - data coil, AC-coupled inside the macro, 30 to 100 mV peak of data, differential (rf_p - rf_n)
   * - clk16
     - in
     - 16 MHz sampling clock, from the bench clock
   * - pd
     - in
     - power-down, active high
   * - test_en, test_sel0, test_sel1
     - in
     - test mux enable and select (0 int_p, 1 int_n, 2 th_p, 3 th_n)
   * - atest
     - analog out
     - test pad, through a transmission-gate mux
   * - dout
     - out
     - recovered bit, valid around the rising dclk
   * - dclk
     - out
     - bit clock, one rising edge a bit in the middle of the next window
   * - lock
     - out
     - high once the edge search has placed the window, low in reset

Modes and start-up
------------------

With pd high every block is off, the logic is held in reset and the macro draws under 1 uA at 70 C. When pd falls, the bias starts and raises its ready flag about 80 ns later at tt (112 ns at ss). The logic leaves reset on the second rising logic clock edge after ready, runs the slicer's auto-zero (a five-step search of its trim) and then starts writing the array. The first valid decision is for the second symbol after enable. The logic is also reset while ready is low, so a supply brown-out that drops the bias restarts the search.

Before lock the window sits at a fixed phase, and dout follows the slicer. You must send a preamble of 24 alternating bits (1, 0, 1, 0, so that the carrier phase flips at every other symbol edge) after enable. The search scores every sample phase on the squared change of the sign-change count between neighbouring windows, locks on the highest plateau, and raises lock with the first bit whose window began after the lock decision. Once locked, the window is stepped one sample at a time toward the score peak. dout changes at least four clock periods away from the rising dclk, so you can latch it on either edge of dclk.

Performance
-----------

Unless a line says otherwise, the figures come from the whole sign-off run in a fresh clone at commit 44630c4 (``signoff run signoff/batrel.toml``). tt is 1.8 V and 27 C, ss is 1.7 V and 0 C with high resistors and capacitors, and ff is 1.9 V and 70 C with low ones.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 10 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - correct bits of 8 from enable, read on dclk, 100 mV peak of data, differential, interferer at +12 dB
     - 8
     - 8
     - 8
     - 8
     - extracted array
   * - correct bits of 4 at 30 mV peak of data, differential, with mismatch, seeds 1, 2 and 3
     - 4 in every seed
     - 4, 4, 4
     - 4, 4, 4
     - 4, 4, 4
     - extracted array
   * - lowest 1 level and highest 0 level of the integrator at 100 mV peak of data, differential (mV)
     -
     - 723, 14.2
     - 677, 30.2
     - 702, 11.8
     - extracted array
   * - slicer threshold th_p - th_n (mV)
     -
     - 112.5
     - 107.1
     - 118.7
     - extracted array
   * - integrator loop phase margin, least of integrate, hold and reset (degrees)
     - at least 55
     - 64.4
     - 65.4
     - 65.7
     - schematic
   * - integrator output common mode within 10 mV after enable (ns)
     - at most 1,000
     - 713.9
     - 715.1
     - 710.7
     - schematic
   * - bias with a lumped replica of its loads, current within 5% after pd release or a supply ramp (ns)
     - at most 500
     - 60.2
     - 75.7
     - 46.9
     - schematic
   * - test mux on-resistance, 0.4 to 1.4 V (Ohm)
     - at most 2,000
     -
     - 1,349
     -
     - schematic
   * - preamp gain at 20 MHz (dB)
     - at least 12
     - 12.49
     - 12.51
     - 12.11
     - extracted array load
   * - bus P capacitance a side (fF)
     - at most 60
     - 53.7
     - 55.8
     - 51.7
     - extracted array
   * - active power, receiver running, logic from its routed netlist (mW)
     - at most 3.4
     - 1.72
     -
     -
     - extracted array, CI at commit 32c58dc
   * - power-down current, clock running, 70 C (uA)
     - at most 2
     - 0.572
     -
     -
     - schematic with the extracted array, logic as kit cells weighed by pin state, CI at commit cb56827
   * - slowest lock over 16 edge positions and 3 carrier phases, 30 mV peak of data, differential (symbols)
     - at most 24
     -
     - 16.54
     -
     - model, bench model in ``make plots`` at commit 039e976
   * - fewest correct bits of 1,000 after lock over the same 48 runs
     - 1,000
     -
     - 1,000
     -
     - the same run
   * - slowest lock over 64 edge positions (the grid and a quarter, half and three quarters of a sample later), carrier 0 to 67.5 degrees, 30 and 100 mV peak of data, differential (symbols)
     - at most 24
     -
     - 20.04
     -
     - the same run
   * - wrong or lost bits in the first 100 after lock over the same 512 runs
     - 0
     -
     - 0
     -
     - the same run
   * - lock from enable on transistors, 300 mV peak of data, differential, a preamble of 12 alternating bits (1, 0, 1, 0), and bits read after lock
     -
     - 9.41 symbols, 12 of 12
     -
     -
     - extracted array, ``make search-lock`` at commit c3477d0
   * - end-of-symbol integrator on a 1, model against transistors (%)
     - at most 10
     - 8.92
     -
     -
     - model and extracted array, CI at commit 32c58dc
   * - fewest correct bits of 1,000 with the interferer at +18 dB (stretch)
     - 1,000
     -
     - 1,000
     -
     - model, CI at commit 32c58dc
   * - correct bits of 100,000 at 16 dB Eb/N0 at the pins (stretch)
     - 100,000
     -
     - 54,368
     -
     - model, CI at commit 32c58dc
   * - logic bench failures in 25 cases, with 7 listed misses, and its checks
     - 0, at least 100
     - 0 in 302,225
     -
     -
     - model at ss parameters, ``benches/logic/run_logic_bench.py`` at commit 039e976
   * - logic outputs unknown after reset
     - 0
     - 0
     -
     -
     - the same run
   * - worst setup and hold slack of the routed logic, 5% derate (ns)
     - at least 0
     -
     - 0.516, 0.615 (ss -40 C 1.6 V)
     - 2.968, 0.164 (ff -40 C 1.95 V)
     - ``make flow`` at commit 039e976
   * - route DRC and timing violations of the routed logic
     - 0
     -
     - 0
     - 0
     - the same run

The model runs use the product logic unchanged beside a real-number model of the analog path, whose parameters come from block simulations at the same corner in the same run.

Rows not met
------------

These rows of the specification are not met yet. They stand in ``signoff/pending``, which CI prints, with their full reasons.

.. list-table::
   :header-rows: 1
   :widths: 40 14 30 16

   * - Row
     - Limit
     - Best figure
     - Source
   * - error of unequal pairs on the array against the ideal share (%)
     - at most 5
     - 37.5, 37.5 and 15.3 at tt, ss and ff (2.8, 7.5 and 3.0 on the schematic)
     - extracted array
   * - residue of equal samples on bus P (mV)
     - at most 3
     - 2.84, 5.06 and 1.60 at tt, ss and ff
     - extracted array
   * - OTA input offset with mismatch, ten samples (mV)
     - within 3
     - -3.95 at tt, the other nine within 1.4
     - schematic
   * - correct bits of 100,000 at 16 dB Eb/N0 (stretch)
     - 100,000
     - 54,368 at ss, expected to stay unmet
     - model

The search does not always hold the window within one sample of the symbol edge after lock: 42 of the 48 model lock runs at ss do (``doc/lock_time.txt``) and 283 of the 512 runs between the grid edges, whose windows range from 2 samples early to 4 late. The logic bench lists 7 of its 32 cases as misses (a window 2 samples off after some lock decisions or a clock offset, late lock on 0011 data with no preamble, lock on an idle carrier, and the bit lost while ready is low). Every bit read with lock high is correct in the lock runs. At 300 mV peak the model at ss reads wrong bits after lock wherever the window sits one sample early. Until the search is mended, you must not rely on lock staying low on an idle carrier.

Curves
------

The integrator output over the first symbols after enable, on transistors and on the model with the same stimulus (30 mV peak of data, differential, bits 1 1 0 after start-up, interferer at +12 dB). The dotted lines are the symbol edges. A 1 climbs to about 230 mV and a 0 stays near zero, against a threshold of about 112 mV at tt.

.. image:: integrator.png

The lock time from enable for every edge position and three carrier phases, on the model at ss with the landed logic (``make plots``, table in ``doc/lock_time.txt``). The dotted line is the specification's limit of 24 symbols.

.. image:: lock_time.png

The bit error rate against Eb/N0 at the pins, on the model at ss, 100,000 bits a point (``make ber``, table in ``doc/ber.txt``). Points with no error are drawn at half an error.

.. image:: ber.png

The drawn sampling array: 40 sampling capacitors in two mirrored columns inside a ring of 48 dummies, with bus P on two central spines (``make layout-png``). It measures 94,097 um2.

.. image:: sc_array_layout.png
