# Batrel

Batrel is a non-coherent DPSK data receiver hard macro for a retinal-prosthesis implant on SKY130. It recovers 1 Mb/s data on a 20 MHz carrier, subsampled at 16 MHz, beside the implant's 1 MHz power-link interferer at up to 12 dB above the data. One symbol lasts one interferer period, so a sample and the sample 16 periods earlier see the same carrier phase and the same interferer value. The receiver subtracts each such pair on a switched-capacitor array, a StrongARM comparator takes the sign of the difference and steers a chopper, and a fully differential integrator sums the absolute differences over the symbol. A second comparator, auto-zeroed, slices the bit against VDD/16. The principle follows Zhou, Yuce and Liu, "A Non-Coherent DPSK Data Receiver With Interference Cancellation for Dual-Band Transcutaneous Telemetries", IEEE Journal of Solid-State Circuits, 2008 (Sections II and III).

```
 rf_p,rf_n --> preamp --+--> sc_array (18 keep + 2 compare units) --> bus P --+--> chopper/dump --> integrator --+--> slicer --> logic --> dout, dclk, lock
               HPF 5 MHz|    plate A sampled, plate B to bus P               |                    OTA, Cf,     |    SC threshold
               12 dB    |                                                    +--> signcmp ---------^  SC CMFB     +--> testmux --> atest
 clk16 --> clockgen --> ph1, ph1e, ph2, samp2, strobe, lclk
 pd ----> bias (beta multiplier, start-up, ready, ladder: vcm, threshold taps) --> every block
```

Every block is a hand-written SPICE subcircuit in `circuits/`, and the receiver's logic is synthesisable SystemVerilog in `logic/`, co-simulated in ngspice through d_cosim on a Verilator build.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rf_p, rf_n | analog in | data coil, AC-coupled inside |
| clk16 | in | 16 MHz sampling clock |
| pd | in | power-down, active high |
| test_en, test_sel0, test_sel1 | in | test mux enable and select (0 int_p, 1 int_n, 2 th_p, 3 th_n) |
| atest | analog out | test pad |
| dout, dclk, lock | out | recovered bit, bit clock, search locked |

When pd falls, the bias starts and raises its ready flag. The logic leaves reset two clock edges later, runs the slicer's auto-zero, and then starts writing the array, so the first valid decision is for the second symbol after enable.

## Results

Every figure below comes from the schematic (kit device models with junction areas and estimated wire loads). No block has been drawn yet, so no figure comes from an extracted layout, and the real-number model is not built. The figures come from the whole sign-off run `signoff run signoff/batrel.toml` in CI (`bash .ci/run` in a fresh clone with an empty HOME, at commit "Record the corner work: design notes, review rows DR6, DR11, R1 to R4, R8, R11 and cases 2 and 5, and the pending list with the mismatch and acquisition rows met at ss and ff"), which ended SIGNOFF OPEN with the planted fault caught. tt is 1.8 V and 27 C, ss is 1.7 V and 0 C with high resistors and capacitors, and ff is 1.9 V and 70 C with low ones.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| acquire_typical and acquire_every_corner, correct bits of 8 from enable, 100 mV data, interferer at +12 dB | at least 8 | 8 | 8 | 8 | met on the schematic |
| weak_input_mismatch, correct bits of 4 at 30 mV with mismatch, seeds 1, 2 and 3 | at least 4 in every seed | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | met on the schematic |
| ota_phase_margin, least loop phase margin of the integrator (degrees) | at least 55 | 64.4 | 65.4 | 65.7 | met on the schematic |
| ota_phase_margin_slow, the same at ss, 0 and 70 C (degrees) | at least 55 | | 65.4 at 0 C, 66.3 at 70 C | | met on the schematic |
| cmfb_settling, output common mode within 10 mV after enable (ns) | at most 1,000 | 713.9 | 715.1 | 710.7 | met on the schematic |
| bias_startup, bias current within 5% after pd release or a supply ramp (ns) | at most 500 | 60.2 | 75.7 | 46.9 | met on the schematic |
| test_mux_ron, largest on-resistance from 0.4 to 1.4 V (Ohm) | at most 2,000 | | 1,349 | | met on the schematic |
| active_power, receiver running from 1 to 3 us after enable (mW) | at most 3.4 | 1.35 | | | met on the schematic |
| powerdown_current, pd high with the clock running, at 70 C (uA) | at most 2 | 0.54 | | | met on the schematic |

The receiver bench prints the integrator's level at the end of each window, where the slicer stops tracking it. The lowest 1 level is 748, 727 and 607 mV at tt, ss and ff, the highest 0 level 12.4, 16.6 and 107.1 mV, and the threshold (th_p - th_n) 112.5, 106.2 and 118.7 mV. At ff the 0 levels after a 1 clear the threshold by only 11.6 mV, because the window starts one sample early there (DR1). The early and late sweep of DR1 is not run yet.

The mismatch bench sends the bits 0 0 1 1 after a 1 at 30 mV, so the four bits hold every transition.

| Mismatch run | tt 1 | tt 2 | tt 3 | ss 1 | ss 2 | ss 3 | ff 1 | ff 2 | ff 3 |
|---|---|---|---|---|---|---|---|---|---|
| lowest 1 level (mV) | 188.4 | 200.8 | 196.6 | 236.3 | 237.8 | 256.6 | 170.0 | 185.4 | 183.5 |
| highest 0 level (mV) | 24.0 | 29.6 | 37.8 | -4.9 | 3.6 | 7.5 | 21.7 | 34.0 | 34.2 |
| threshold (mV) | 112.7 | 114.0 | 111.2 | 106.4 | 107.6 | 105.0 | 118.9 | 120.3 | 117.3 |
| slicer trim code | 16 | 19 | 20 | 24 | 24 | 30 | 11 | 17 | 15 |
| correct bits of 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |

The active power is 1.071 mW from the receiver on transistors (595 uA, the logic's output drivers included) and 0.276 mW from the logic, whose share is OpenSTA's report_power on the synthesised sky130_fd_sc_hd netlist with the switching activity of a 3 us gate-level run in Icarus. In power-down each block's supply runs through its own 1 Ohm sense resistor, and the logic is a copy as kit cells on the receiver's own input nodes.

| Block | Power-down current at tt and 70 C (uA) |
|---|---|
| sampling array, 20 units and 40 select drivers | 0.286 |
| clock generator | 0.146 |
| logic output drivers, 14 | 0.030 |
| slicer | 0.027 |
| logic as kit cells | 0.025 |
| sign comparator | 0.015 |
| chopper | 0.010 |
| test mux | 0.004 |
| bias, preamp and integrator | under 0.0001 each |
| total (pd_ua) | 0.543 |

The block benches print their own figures, judged by rows of the project's own in the same run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| comparator decision from the strobe at +1 mV (ns) | at most 3 | 1.10 | 1.29 | 1.28 |
| slicer flip point against the threshold taps after auto-zero (mV) | within 2 | 0.33 | -7.98, pending | 1.61 |
| array residue of equal samples on bus P (mV) | at most 3 | 0.13 | 2.02 | 0.03 |
| array error of unequal pairs against the ideal share (%) | at most 5 | 2.75 | 7.50, pending | 3.05 |
| array, strobe to the end of ph2 (ns) | | 19.8 | 17.1 | 21.4 |
| array, share left on bus P at the end of ph2 (%) | | 0.29 | 0.67 | 0.25 |
| bus P capacitance a side, every unit open (fF) | at most 60 | 53.7 | 55.8 | 51.7 |
| preamp gain at 20 MHz (dB) | at least 12 | 12.75 | 12.80 | 12.33 |
| preamp phase at 20 MHz, and across a writing unit's capacitors (degrees) | | -13.0, -17.8 | -20.4, -30.9 | -4.3, -7.1 |
| preamp high-pass corner (MHz) and rejection at 1 MHz (dB) | | 4.41, 13.6 | 3.62, 11.6 | 5.50, 15.7 |
| OTA input offset with mismatch, ten samples (mV) | within 3 | -3.95 to 0.64, pending | | |

The receiver rig's carrier phase is -34, -17 and -45 degrees at tt, ss and ff, each fitted from the zero and peak samples on bus P in 2.1 us receiver runs on the schematic (DR11). On a 1 ms supply ramp with pd low, ready rises at 1.27, 1.32 and 1.21 V (`bias_start` case D), so the slicer's first auto-zero runs there. The logic then checks the trim once a symbol, but the trim walks one code every two symbols and reaches the full-supply code only about 40 us after ready at ss (`slicer_ramp`, run with `signoff sim`), which stays listed.

The rows that are not met yet, and the parts that are not built yet, are listed in `signoff/pending` with their reasons. CI prints that list.

## Running it

You need the machine's EDA tools on the PATH (ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA as `sta`, make, g++, python3), the SKY130 kit under `$PDK_ROOT` (sky130A), and the sign-off command `signoff`, which this project needs and does not ship. Build the co-simulated logic, the pin-order test library and the logic's sky130_fd_sc_hd netlist (Verilog for power, kit-cell SPICE for the power-down bench) with

    make all

and run the project's tests and `signoff run` on every configuration in `signoff/` with

    make check

`signoff` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. While you work on one bench, `signoff sim signoff/batrel.toml BENCH --corner tt` runs it at one corner. `make search` runs the logic's edge search on a sampled-signal channel in Icarus from all 16 edge positions with alternating, PRBS7 and 0011 data, and writes `build/search/summary.txt`. `make crossings` runs the block benches once at the crossings of the supply, temperature and passive ranges (ss at 1.7 V and 0 C with high and with low resistors and capacitors, ff at 1.7 V and 70 C, and ff with high ones), about 31 CPU minutes outside CI, and writes `crossings/results.txt`.

The project's own tests (`make test`) check every logic pin through d_cosim with a walking one, and check the power script's readers and the kit-cell netlist writer against known inputs and garbled ones. The sign-off run also plants a fault, `tests/faults/cascode_width.patch`, in a copy of the project: the integrator's PMOS cascodes typed as w=400 for w=40. The row ota_phase_margin must then fail at every corner, and in a run on this machine the phase margin fell from 64.4 to 42.0 degrees at tt.

## Benches and CPU time

CPU times are user time of one ngspice thread a run on this project's 8-core machine, from `signoff sim signoff/batrel.toml BENCH --corner C` unless a row says otherwise.

| Bench | What it runs | Corners | CPU time |
|---|---|---|---|
| receiver | whole receiver from enable, 10.55 us, 100 mV data, interferer at +12 dB, window one sample early | tt ss ff | about 27 min a corner with Gear's method, estimated from a whole run that was stopped at 23 CPU minutes |
| mismatch | whole receiver from enable, 6.55 us, 30 mV data, interferer at +12 dB, three seeds | tt ss ff | 14 min a seed with Gear's method at ff (runs `mmgear_ff`, two at once) |
| power | whole receiver from enable, 3 us, then the logic's gate-level activity run and OpenSTA | tt | not timed alone since Gear's method (2.7 min with the trapezoidal rule) |
| powerdown | whole receiver with pd high at 70 C, each block's supply through a 1 Ohm sense resistor, and the logic as kit cells, 500 ns | tt at 70 C | 9.9 min (before the clock generator change) |
| array | bias, clock generator, preamp, array with timed selects, sign comparator, chopper and integrator, 2.6 us | tt ss ff | 5.5 to 8 min |
| bus_cap | bus P and one sampling capacitor by AC at 1 MHz | tt ss ff | 2 s |
| preamp_ac | preamp into the array in ph1 by AC (gain, phase and sampled phase at 20 MHz, high-pass corner, 1 MHz rejection), and the ph1e fall from a 40 ns transient | tt ss ff | 12 to 18 s |
| ota_loop | integrator loop gain in its integrate, hold and reset states, by AC | tt ss ff, ss at 0 and 70 C | 14 s |
| cmfb | integrator alone from enable, 2 us, with its input offset read in reset, and ten mismatch samples | tt ss ff | 6 s, and 60 s for the samples |
| bias_start | bias from pd release, a 1 us ramp, a forced zero-current state and a 1 ms ramp with pd low | tt ss ff | 4 s |
| mux | test mux on-resistance sweep | ss | 2 s |
| cmp_trim | comparator flip point at trim codes 0, 15, 16 and 31, decision time, current, at reltol=1e-4 | tt ss ff | 7 s |
| slicer | slicer flip point against the threshold taps, before and after a trim search, at reltol=1e-4 | tt ss ff | 9 s |
| slicer_ramp | bias, clock generator, slicer and co-simulated logic on a quasi-static 1 ms ramp with pd low, then after a pd release, 0.25 ns steps (run with `signoff sim`, not in the whole run) | tt ss ff | 7 to 9 min |

The receiver decks run at `.tran 1n` with xtrtol=7, because any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, and by Gear's method. With the trapezoidal rule at that tolerance, ngspice took 0.5 ns steps through a comparator's regeneration and flipped decided latches at ff, which read a 1 level 86 mV above the threshold as a 0. At ff with mismatch (seed 2), Gear's method at xtrtol=7 and the trapezoidal rule at the default tolerance agreed on every decision, on the trim codes within 2 and on the end-of-window levels within 7 mV of 186 mV, at 14 and 19 CPU minutes against 8.5 for the trapezoidal rule at xtrtol=7 (runs `mmgear_ff`, `mmtight_ff` and `mmdbg_ff4`). An earlier comparison at tt with the trapezoidal rule, against a run at `.tran 0.1n` with ngspice's defaults, read every 1 level 1.6 to 1.7% low and every 0 level 0.4 to 5.3 mV low. Note that a comparison with the model within 10% must allow for such differences.

Gear's method costs about 1.6 times the CPU time. CI, from a fresh clone with an empty HOME, took 27.4 minutes of wall time and 205 CPU minutes (user time) on 8 cores, so it is over the 150 CPU minutes that CI aims at, and a 2-core machine needs about 105 minutes of the 120 that CI has. The receiver and mismatch runs are most of it.

## Documents

- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
- `doc/design_review.rst`: the findings of the design reviews, with their status and the test that covers each.
