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
| rf_p, rf_n | analog in | data coil, AC-coupled inside, 30 to 100 mV peak of data, differential (rf_p - rf_n) |
| clk16 | in | 16 MHz sampling clock |
| pd | in | power-down, active high |
| test_en, test_sel0, test_sel1 | in | test mux enable and select (0 int_p, 1 int_n, 2 th_p, 3 th_n) |
| atest | analog out | test pad |
| dout, dclk, lock | out | recovered bit, bit clock, search locked |

When pd falls, the bias starts and raises its ready flag. The logic leaves reset two clock edges later, runs the slicer's auto-zero, and then starts writing the array, so the first valid decision is for the second symbol after enable.

## Results

The sampling array is drawn (`make layout`, `scripts/sc_array_layout.py`) and signed off on its own in `signoff/sc_array.toml`: DRC and LVS pass, and its rows run on Magic's extraction (capacitance only). Every receiver bench simulates that extracted array, with its couplings under 0.1 fF moved to ground (`make extract`), and the other blocks as schematics (kit device models with junction areas and estimated wire loads). The real-number model takes its parameters from block simulations of the same corner and runs the product logic in Icarus (see below). Unless a line says otherwise, the figures come from the whole sign-off run `signoff run signoff/batrel.toml` in a fresh clone with an empty HOME (`bash .ci/run`, commit 44630c4, "Simulate the receiver on the extracted array ..."). tt is 1.8 V and 27 C, ss is 1.7 V and 0 C with high resistors and capacitors, and ff is 1.9 V and 70 C with low ones.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| acquire_typical and acquire_every_corner, correct bits of 8 from enable, read on dclk, 100 mV peak of data, differential, interferer at +12 dB | at least 8 | 8 | 8 | 8 | extracted array |
| weak_input_mismatch, correct bits of 4 at 30 mV peak of data, differential, with mismatch, seeds 1, 2 and 3 | at least 4 in every seed | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | extracted array |
| ota_phase_margin, least loop phase margin of the integrator (degrees) | at least 55 | 64.4 | 65.4 | 65.7 | schematic |
| ota_phase_margin_slow, the same at ss, 0 and 70 C (degrees) | at least 55 | | 65.4 at 0 C, 66.3 at 70 C | | schematic |
| cmfb_settling, output common mode within 10 mV after enable (ns) | at most 1,000 | 713.9 | 715.1 | 710.7 | schematic |
| bias_startup, bias with a lumped replica of its loads, current within 5% after pd release or a supply ramp (ns) | at most 500 | 60.2 | 75.7 | 46.9 | schematic |
| test_mux_ron, largest on-resistance from 0.4 to 1.4 V (Ohm) | at most 2,000 | | 1,349 | | schematic |
| active_power, receiver running, one symbol from 1.6 us after enable (mW) | at most 3.4 | 1.85 with the routed logic of the present search (CI at commit 223b0a7), 1.72 before it (CI at commit 32c58dc), 1.45 with the plain synthesis | | | extracted array |
| powerdown_current, pd high with the clock running, at 70 C (uA) | at most 2 | 0.572 (CI at commit cb56827) | | | extracted array |

The receiver bench places each corner's symbol edges from its first window, so that the window's guard slot takes the last sample before the edge and its first integrated slot the first sample after it, and prints that offset (first_window_offset = -1 at tt, ss and ff). It reads each bit at dclk's rising edge and counts a lost, repeated or extra bit as an error. The integrator's level at the end of each window, where the slicer stops tracking it, is at least 723, 677 and 702 mV for a 1 at tt, ss and ff, at most 14.2, 30.2 and 11.8 mV for a 0, against thresholds (th_p - th_n) of 112.5, 107.1 and 118.7 mV. Lock did not rise within the 10 us.

The same deck was run once at 300 mV peak of data, differential, with `signoff sim ... --at data_mv=300`, outside CI, on the schematic with the estimated array wiring (runs `out_s300` and `out_s300old`).

| 300 mV run | tt | ss | ff |
|---|---|---|---|
| correct bits of 8 | 8 | 8 | 8 |
| lowest 1 level (mV) | 1,572 | 1,442 | 1,600 |
| highest 0 level (mV) | 8.3 | 36.3 | 9.3 |
| first_window_offset | -1 | -1 | -1 |
| correct bits with the slicer before its memory fix | | 6 | |

On the extracted array the same deck at 300 mV peak of data, differential, read 8 of 8 at tt, ss and ff (run `out_x300`, at commit 6161060).

The mismatch bench sends the bits 0 0 1 1 after a 1 at 30 mV peak of data, differential, so the four bits hold every transition.

| Mismatch run | tt 1 | tt 2 | tt 3 | ss 1 | ss 2 | ss 3 | ff 1 | ff 2 | ff 3 |
|---|---|---|---|---|---|---|---|---|---|
| lowest 1 level (mV) | 217.6 | 228.5 | 219.0 | 214.0 | 221.1 | 235.8 | 202.2 | 215.9 | 204.0 |
| highest 0 level (mV) | -0.3 | 12.7 | 6.2 | 7.7 | 16.1 | 10.4 | -0.6 | 13.0 | 3.6 |
| threshold (mV) | 112.7 | 114.0 | 111.2 | 106.3 | 107.5 | 104.9 | 118.9 | 120.3 | 117.3 |
| slicer trim code | 16 | 26 | 23 | 9 | 29 | 27 | 16 | 20 | 15 |
| correct bits of 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |

The active power is 1.170 mW from the receiver on transistors (650 uA, the logic's output drivers included) and 0.557 mW from the logic, 1.727 mW in all (`signoff sim signoff/batrel.toml power --corner tt` at this landing, extracted array). The logic's share is OpenSTA's report_power on the routed netlist with its extracted wires and the switching activity of a 2.6 us gate-level run in Icarus. The clock tree takes 0.261 mW of it, and the registers 0.249 mW. The same activity run and report_power on the plain Yosys synthesis of this logic, which has no clock tree and no wires, gave 0.282 mW, and the whole CI run at 44630c4 read 0.280 mW there. In power-down each block's supply runs through its own 1 Ohm sense resistor. The logic is taken as one kit cell for each cell type and pin state of the routed netlist in power-down (3,671 cells with devices in 210 states), each weighed by its number of cells: `make synth` takes the level of every net from a gate-level run of the routed netlist in Icarus with pd high (every register held by its asynchronous reset or set), with the pin levels that the deck then checks on the receiver (lclk, ready and slice low, pd and sign high). A whole copy of the routed logic's 34,927 FETs does not fit in the machine's 24 GB of memory, because every kit FET copies its models (about 0.7 MB a FET). On a slice of 150 cells the weighed cells and a whole copy agree within 0.01% (`tests/netlist/test_pd_cells_kit.py`).

| Block | Power-down current at tt and 70 C (uA) |
|---|---|
| sampling array, 20 units and 40 select drivers, extracted | 0.306 |
| clock generator | 0.144 |
| logic as kit cells, weighed by pin state | 0.045 |
| logic output drivers, 14 | 0.030 |
| slicer | 0.025 |
| sign comparator | 0.015 |
| chopper | 0.010 |
| test mux | 0.004 |
| bias, preamp and integrator | under 0.006 each |
| total (pd_ua) | 0.572 |

The table comes from `signoff sim signoff/batrel.toml powerdown --corner tt --at temp=70` on the schematic with the extracted array, at commit cb56827 (67 CPU s, 2.5 GB); the whole CI at that commit read the same. The whole copy of the smaller routed logic of commit 44630c4 read 0.026 uA for the logic and 0.554 uA in all.

### The real-number model

`model/batrel_model.sv` models the analog path from the pins to the logic's inputs, and the product logic runs unchanged beside it in Icarus (`benches/model/tb_model.sv`). The preamp is H(s) = G (s/wh)/(1 + s/wh) 1/(1 + s/wl) exp(-s tau) from the pins to a sampling unit's capacitors, split into two first-order modes, so a carrier flip and white noise at the pins are both followed exactly between samples. The array holds each written unit's sample, and the units that the logic selects share on bus P with the gain that the block run measured. The sign comparator decides bus P against its flip point with its noise, the chopper turns the integrator's step g (|d| + r s) + o by that decision, and the slicer compares the held integrator against the threshold and its trimmed flip point, so the logic's own auto-zero search runs on it. The stimulus (`model/batrel_source.sv`) is the rig's: DPSK on the carrier, the interferer, seeded white noise of one-sided density N0 on rf_p - rf_n, and a clock offset in ppm.

Every model bench first runs `model/parameters.py` at its corner, which simulates the blocks through the sign-off's header and netlist (decks in `benches/model/`) and writes the parameters. The preamp is fitted to its gain and phase at 20 MHz and at 1 MHz from an AC run into the extracted array. The clock edges come from a transient of the bias and clock generator. The share, the integrator's step, the chopper's residue and the offsets come from a transient of the extracted array, sign comparator, chopper and integrator with known pairs. The comparators' flip points come from short searches. Their noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

| Model row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| model_lock, slowest lock from enable over 16 edge positions and 3 carrier phases, 30 mV peak of data, differential (symbols) | at most 24 | 16.54 | ss | model |
| model_bits, fewest correct bits of 1,000 after lock over the same 48 runs | at least 1,000 | 1,000 | ss | model |
| model_lock_between_edges, slowest lock over 64 edge positions, carrier 0 to 67.5 degrees, 30 and 100 mV peak of data, differential (symbols) | at most 24 | 20.04 | ss | model |
| model_bits_between_edges, wrong or lost bits in the first 100 after lock over the same 512 runs | at most 0 | 0 | ss | model |
| model_agreement, largest difference of the end-of-symbol integrator on a 1, model against transistors (%) | at most 10 | 8.92 | tt | model and extracted array |
| the same on the 0, in mV (printed, not judged) | | 1.20 | tt | model and extracted array |
| model_interferer (stretch), fewest correct bits of 1,000 with the interferer at +18 dB | at least 1,000 | 1,000 | ss | model |
| model_noise (stretch), correct bits of 100,000 at 16 dB Eb/N0 at the pins | at least 100,000 | 54,076 (54,368 with the lean tracking, CI at commit 32c58dc) | ss | model |

The lock rows come from `signoff sim signoff/batrel.toml model --corner ss` at commit 039e976 (the run of `make plots`), the others from the fresh-clone CI run at commit 33165a3. The fresh-clone CI at commit 32c58dc, with the lean tracking, gave the same agreement and +18 dB figures. In the agreement run the transistors ended the two 1s at 227.0 and 225.8 mV and the 0 at -4.6 mV, the model at 244.7, 246.0 and -5.8 mV. After lock the window's first integrated sample was within one sample of the symbol edge in 42 of the 48 lock runs and in 283 of the 512 runs between the grid edges, and ranged from 2 samples early to 4 late. Up to 100 mV peak the guard samples make one sample harmless, and every bit was read correctly, but the search does not yet hold the window within one sample (listed in `signoff/pending`).

The block simulations gave these parameters (same CI run, bench `model` at ss and `agreement` at tt).

| Parameter | ss | tt |
|---|---|---|
| preamp gain and phase at 20 MHz into a sampling unit (dB, degrees) | 12.20, -37.5 | 12.40, -23.0 |
| fitted preamp: midband gain, high-pass corner, load pole, delay | 5.39, 4.61 MHz, 24.6 MHz, 1.58 ns | 5.11, 5.57 MHz, 31.9 MHz, 0.91 ns |
| worst fit error over 2 to 40 MHz (dB, degrees) | 0.28, 0.98 | 0.06, 0.38 |
| sampled noise, preamp and switches, an estimate from .noise (mV rms) | 0.63 | 0.67 |
| ready after pd, and the ph1e fall and the strobe after the clk16 rise (ns) | 111.9, 32.5, 51.3 | 80.8, 32.2, 47.1 |
| bus P per volt of sampled difference | -0.269 | -0.263 |
| integrator step per volt of difference, and its offset a sample (mV) | 0.109, -1.73 | 0.130, -0.63 |
| chopper residue on the difference (mV) | 7.39 | -3.10 |
| sign comparator flip point and noise estimate (mV) | 0.88, 1.19 | 0.13, 1.23 |
| slicer threshold, flip point at code 16 and step a code (mV) | 106.2, -1.43, -1.25 | 112.5, -0.39, -1.25 |

The model's bit error rate against Eb/N0 at ss (`make ber`, `doc/ber.txt`) is 0.46 at 16 dB, 1.6e-2 at 22 dB and 7.1e-4 at 24 dB, and no error occurs over 100,000 bits from 26 dB up. At 16 dB the integrated absolute noise passes the fixed threshold, so a 0 reads as a 1, as the design review expected. Points with no error are drawn on the dotted line at half an error.

![bit error rate against Eb/N0](doc/ber.png)

The lock run starts from each of the 16 edge positions within a symbol with the carrier 0, 22.5 and 45 degrees off the samples' zero crossings, at 30 mV peak of data, differential (the bottom of the input range) with the interferer at +12 dB. It sends a preamble of 24 alternating bits (1, 0, 1, 0, so that the carrier phase flips at every other symbol edge) and then PRBS data, and counts the bits read on dclk from the rise of lock, a lost or repeated bit as an error. The same bench then runs 512 short cases: the 16 grid edges, each also moved a quarter, a half and three quarters of a sample later, with the carrier 0, 22.5, 45 and 67.5 degrees off the zero crossings, at 30 and 100 mV peak of data, differential, each counting the first 100 bits after lock, where a window still on its way to its phase would read wrong. The lock decision moves the window to its phase at once, and the lock pin rises with the bit of the first window that began on that phase. The agreement bench runs the whole receiver on transistors at tt for 5 us at 30 mV peak of data, differential (bits 1, 1, 0 after start-up) and the model with the same stimulus, and compares the integrator where the slicer holds it. Its figure is the largest difference on a 1 as a share of the transistor value. A 0 ends within a few millivolts of zero, where a share means nothing, so its difference is printed in millivolts.

`make search SEARCH_ARGS=FILE` runs the edge search cases of the design review (a preamble of 24 alternating bits, PRBS of three seeds, 0011 pairs, an idle carrier then data, a single transition, an idle carrier alone, 1,000 zeros with noise then data, and a clock offset of +200 and -200 ppm) from every edge position and carrier phase, about 11 CPU minutes, and writes `model/search_results.txt`. It has not yet been run with block-simulated parameters on the landed logic. A search tuned on placeholder parameters (scores summed over four phases, a relative lock margin, tracking from the same estimate) locked later on the slow corner's block-simulated parameters (38 against 21 symbols) and was not taken. `make ber` sweeps Eb/N0 from 16 to 30 dB at ss, 100,000 bits a point, and writes `doc/ber.txt` and `doc/ber.png`.

### The logic bench

The logic bench (`benches/logic/tb_logic.sv`, run by `benches/logic/run_logic_bench.py`) runs the product logic beside the real-number model in Icarus, with the model's parameters fixed from one slow-corner run (`tests/cases/logic_bench.args`, from the bench `model` at ss at commit 4ea5b12), so that it judges the logic alone and runs once. It checks every bit read on dclk with lock high against the bit sent (a lost or repeated bit fails), every window against its symbol edge once lock is high (within one sample), every ph1's write selects (one keep unit, one on from the last, and one compare unit, alternating) and every compare's read selects (the compare unit just written and the keep unit written 16 samples before it), dclk at least four periods from any dout change and 15 to 17 periods apart, lock low on an idle carrier, lock within 24 symbols of enable, of the end of the idle carrier or of a reset, and the outputs at rest in reset. The reset test counts every output bit that is X or Z after reset has taken hold, with pd low from time zero and with ready pulled low for 500 ns in a run.

Its 32 cases are PRBS from 6 edge positions at 0, 22.5 and 45 degrees, 0011 pairs with no preamble from 4 edges at 0 and 45 degrees, an idle carrier then data, a single transition, 1,000 zeros at 26 dB Eb/N0 after lock then data, a 200 ppm clock offset over 1,000 bits, and the two reset cases. A case that fails with the landed logic stays in the bench as a listed miss (`tests/cases/logic_bench.misses`, each with the failure seen), is printed as one, and is left out of logic_bench.failures. A listed case that passes counts as a failure, so the list stays true. `benches/logic/run_logic_bench.py` at commit 039e976 made 302,225 checks with 0 failures and 0 unknown outputs, and listed 7 misses: 0011 data with no preamble locking late or keeping the window 2 to 3 samples late (3 cases), lock on the idle carrier, a lock decision 2 samples early after 1,000 zeros, windows 2 samples late for 255 of 999 windows at 200 ppm, and the bit lost while ready is low with windows 2 to 5 samples off after the second lock. These stand in `signoff/pending` (logic_bench_misses, search_idle_lock, review_case_1, search_window_error).

### Longer records

Records too long for CI are make targets whose results are committed under `records/`, each with the commit that made it. They run the whole receiver (or the array path) on transistors with the array as extracted and the other blocks as schematics.

| Target | Design review | What it runs | Result | CPU |
|---|---|---|---|---|
| `make window-offset` | DR1 | receiver at 100 mV peak of data, differential, with the first window one sample early and one late, carrier 0 and 45 degrees from the zero-crossing placement, ss and ff | 8 of 8 bits in all 8 runs, least margin 76.9 mV against 107.1 mV (ss, early, 0 degrees), commit d1add49 | 13 to 16 min a run |
| `make startup-phase` | DR3 | receiver at tt with pd released at 16 points over one clock period | no pointer error in any run, commit d1add49 | 3.7 to 4.8 min a run |
| `make array-mismatch` | DR6 | extracted array, sign comparator, chopper and integrator with mismatch, seeds 1 to 30, over a 0 and a 1 at 30 mV peak of data, differential, ff | every sample holds, least margins 93.3 mV on the 0 and 45.8 mV on the 1, commit ea85805 | 124.8 min for the 30 |
| `make search-lock` | R13 | receiver at tt from enable through a preamble of 12 alternating bits (1, 0, 1, 0, so that the carrier phase flips at every other symbol edge), then data, at 300 mV peak of data, differential | lock after 9.41 symbols, 12 of 12 bits after lock, first window after lock at offset -1, commit c3477d0 (the same as at commit ef4e2ce with the search before commit 006b5f3) | 74.0 min |

### The drawn array

![sc_array layout](doc/sc_array_layout.png)

The 40 sampling capacitors sit in two mirrored columns inside a ring of 48 dummies, whose plates are tied to vss. Each unit's p and n capacitors are point-symmetric about the array's centre, and the compare units 18 and 19 are nearest to it. Bus P runs on two central spines with the supplies outside them, and the preamp lines each run between two supply tracks. The array measures 94,097 um2 and carries 9,292 fF of wiring capacitance. `signoff run signoff/sc_array.toml` ends SIGNOFF PASS with the planted layout fault caught. Its own bench, `sc_array_pair`, writes a pair of DC samples through a few kOhm into a keep and a compare unit and shares them.

| Figure of the extracted array | Limit | tt | ss | ff |
|---|---|---|---|---|
| bus P capacitance, worse side, every unit open, sign comparator sampling (fF) | at most 60 | 55.2 | 56.9 | 53.7 |
| shared pair against -(x2 - x1)/2 2Cs/(2Cs + Cp) (%) | within 5 | 1.05 | 0.51 | 1.67 |
| Cs of one unit, and Cp of bus P with the sharing units' plate B (fF) | | 53.0, 87.4 | 61.4, 89.0 | 45.5, 85.6 |

The preamp lines carry 202 and 206 fF of drawn wiring against the 30 fF that the schematic estimated, so the preamp's load capacitor was reduced to keep its gain at 20 MHz above 12 dB, and the carrier phases were fitted again.

### The routed logic

`make flow` runs the logic (top batrel_pins) through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from the SystemVerilog to a routed and filled layout in `build/flow`, with `flow/run_flow.sh`, `flow/config.mk` and the constraints in `flow/constraint.sdc`. The flow repairs timing at two corners at once. The slow one is ss at -40 C and 1.60 V, which leaves 0.43 ns less setup slack on the routed logic than ss at 100 C, and the fast one is ff at -40 C and 1.95 V, the kit's views just outside the specification's 1.7 to 1.9 V and 0 to 70 C. Cells and wires, clock and data, carry a 5% derate early and late. The clock has 0.2 ns of setup and 0.05 ns of hold uncertainty, and the repair aims 0.2 ns beyond setup and 0.15 ns beyond hold. Each output must settle 4 ns after the lclk edge that launches it, clock tree included, and the comparator inputs arrive half a period after lclk rises. A hook in the flow's final report writes each corner's worst slack and its setup, hold, slew, capacitance and fanout violations after extraction, and the bench `logic_flow` reads that report with the router's DRC report.

| Row, figure of the routed logic (`make flow` and `scripts/flow_figures.py` at commit 039e976) | Limit | Slow corner | Fast corner |
|---|---|---|---|
| logic_setup_slack, worst setup slack (ns) | at least 0 | 0.516 | 2.968 |
| logic_hold_slack, worst hold slack (ns) | at least 0 | 0.615 | 0.164 |
| logic_route, DRC violations of the detailed route, and setup, hold, slew, capacitance and fanout violations at both corners | at most 0 | 0 | 0 |

On the logic before the lean tracking (commit 5ebe889) the worst setup slack was 0.794 ns at the slow corner, on the output out_high[17] (trim[4]) against its 4 ns budget, and the worst hold slack 0.154 ns at the fast corner. In that run the layout is 262 by 262 um with 3,447 cells, 864 of them taps and none a decap, at 36% of the core. It holds 370 registers, 60 clock buffers, 26 clock inverters and 143 buffers that timing repair added. The kit's Liberty sets no fanout limit and the constraints add none, so the fanout count has nothing to find. The flow's KLayout DRC deck for sky130hd, run once on the GDS outside CI (43 CPU s), found no violation. The power and power-down benches take the routed netlist with its taps (`build/flow/batrel_pins.routed.v`) and, for power, its extracted wires (SPEF). The fill cells hold no device and are left out. The flow took 428.9 s of user and 15.3 s of system CPU time on 2 cores (259 s wall), and 474.0 and 15.2 s (283 s wall) at commit c475fb0. The search of commit 039e976 (run counts, the sum of five scores and a second history of sign changes) synthesises to 2,611 generic cells against 1,946 in a plain Yosys run, and its flow took 1,166 s of user CPU time on 2 cores (675 s wall) with two other simulations beside it, and 1,290 s (745 s wall) with five, most of it in global and detailed routing. The router's pin access runs once for global and once for detailed routing, about 80 CPU s each, and detailed routing takes about 180 CPU s more. A denser core (40% utilisation and 0.60 placement density against 30% and 0.45) took 9% more, one core in place of two spent no less on pin access, and less global-routing capacity on met1 saved 2%. With 0.2 ns of hold uncertainty, hold repair added 458 buffers and the flow took 14% more.

The block benches print their own figures, judged by rows of the project's own in the same run.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| comparator decision from the strobe at +1 mV (ns) | at most 3 | 1.10 | 1.29 | 1.28 | schematic |
| slicer flip point against the threshold taps after auto-zero (mV) | within 2 | 0.11 | 0.83 | 1.55 | schematic |
| slicer, wrong decisions 20 mV from the threshold after a full-scale 1 and 0 | at most 0 | 0 | 0 | 0 | schematic |
| slicer, top-plate residue where the next track is released (mV) | within 2 | -0.08 | -0.03 | -0.07 | schematic |
| array residue of equal samples on bus P (mV) | at most 3 | 2.84 | 5.06, pending | 1.60 | extracted array |
| array error of unequal pairs against the ideal share (%) | at most 5 | 37.5, pending | 37.5, pending | 15.3, pending | extracted array |
| array, plate B swing from 5 ns after ph1e rises (mV) | | 5.2 | 62.3 | 1.3 | extracted array |
| array, strobe to the end of ph2 (ns) | | 18.1 | 15.0 | 20.0 | extracted array |
| array, share left on bus P at the end of ph2 (%) | | 0.23 | 2.00 | 0.22 | extracted array |
| bus P capacitance a side, both sides driven together, with the chopper (fF) | at most 60 | 53.7 | 55.8 | 51.7 | extracted array |
| preamp gain at 20 MHz (dB) | at least 12 | 12.49 | 12.51 | 12.11 | extracted array load |
| preamp phase at 20 MHz, and across a writing unit's capacitors (degrees) | | -14.9, -23.0 | -21.4, -37.5 | -6.7, -11.9 | extracted array load |
| preamp high-pass corner (MHz) and rejection at 1 MHz (dB) | | 4.30, 13.4 | 3.54, 11.4 | 5.34, 15.5 | extracted array load |
| OTA input offset with mismatch, ten samples (mV) | within 3 | -3.95 to 0.64, pending | | | schematic |

The array bench reads each pair's ideal from plate A at the fall of ph1e. On the extracted array the pairs near carrier zero crossings read 14 to 23 mV more than that, about 0.4 ns of carrier slope, while the peak pairs stay within 5%, so the drawn array samples later than the ph1e fall and that row stays pending with its cause. At ss the bench's plate B swing, read from 5 ns after ph1e rises, catches the kick of the sampling switches, which on the extracted array turn on 4.4 ns after ph1e at ss. From 3 ns after they are on, the clamp holds plate B within 9.3 mV of vcm at ss and 3.0 mV at tt (run `out_clamp`). Why equal pairs leave 5.1 mV at ss is not traced yet. Both rows stand in `signoff/pending`.

The receiver rig's carrier phase is -128, -112 and -138 degrees at tt, ss and ff. The clock starts 12.5 ns after enable, a quarter of a carrier period, so that ready rises 12 ns or more from a logic clock edge at every corner. Each phase was fitted on the schematic from the zero and peak samples on bus P (DR11) and moved by 3.8, 4.7 and 2.8 degrees for the extracted array (runs `out_fit`). On a 1 ms supply ramp with pd low, ready rises at 1.27, 1.32 and 1.21 V (`bias_start` case D), so the slicer's first auto-zero runs there. The logic then checks the trim once a symbol, but the trim walks one code every two symbols and reaches the full-supply code only about 40 us after ready at ss (`slicer_ramp`, run with `signoff sim`), which stays listed.

The rows that are not met yet, and the parts that are not built yet, are listed in `signoff/pending` with their reasons. CI prints that list.

## Running it

You need the machine's EDA tools on the PATH (ngspice 45 with XSPICE and vlnggen, Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA as `sta`, OpenROAD, KLayout, make, g++, python3), OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), a Python with the klayout module as `$PYTHON_EXE`, the SKY130 kit under `$PDK_ROOT` (sky130A), and the sign-off command `signoff`, which this project needs and does not ship. Build the co-simulated logic, the pin-order test library, the routed logic (Verilog for power, and for the power-down bench kit-cell SPICE with one cell for each cell type and pin state), the array's layout and its extracted netlist with

    make all

and run the project's tests and `signoff run` on every configuration in `signoff/` with

    make check

`signoff` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. While you work on one bench, `signoff sim signoff/batrel.toml BENCH --corner tt` runs it at one corner. `make layout-png` draws `doc/sc_array_layout.png` again. `make search SEARCH_ARGS=FILE` and `make ber` run the model's longer records (see above). `make plots` runs the agreement bench at tt and the model bench at ss with `signoff sim` (about 15 CPU minutes) and draws the datasheet's integrator and lock-time curves. `make crossings` runs the block benches once at the crossings of the supply, temperature and passive ranges (ss at 1.7 V and 0 C with high and with low resistors and capacitors, ff at 1.7 V and 70 C, and ff with high ones), about 31 CPU minutes outside CI, and writes `crossings/results.txt`. Its results predate the drawn array.

The project's own tests (`make test`) check every logic pin through d_cosim with a walking one, run the window-move bench `tests/logic/tb_moves.sv` in Icarus, and check the power script's readers, the flow figures reader, the kit-cell netlist writers, the coupling lumping, the model's parameter fits, the model runner's and the agreement's readers, the edge search cases' script, the bit error table, the logic bench's readers and the datasheet plots' readers against known inputs and garbled ones. They also run a slice of 150 cells of the routed logic in power-down in ngspice twice, cell by cell and as weighed cells of each pin state, and require the two supply currents to agree within 1%. The window-move bench moves the window by the lock decision (1, 2 and 5 samples later, 1, 2 and 4 earlier) and by tracking, reads every bit on dclk, and counts lost, repeated and wrong bits and any slice of a short window. A bit given up before lock, where the lock decision jumps two or more samples earlier, is counted apart. Six of its twelve cases are listed misses: the lock decision claimed at 4 samples earlier moves 3, and in the five tracking cases tracking ends one sample from the claimed move, while every bit is read. The sign-off runs also plant four faults in copies of the project. `tests/faults/coupling_cap.patch` gives the preamp's input coupling capacitors the bias capacitor's size (about 0.2 pF for 2 pF), which the model's parameters carry into the model, and the row model_bits must then fail at ss. `tests/faults/cascode_width.patch` types the integrator's PMOS cascodes as w=400 for w=40, and the row ota_phase_margin must then fail at every corner (the phase margin fell from 64.4 to 42.0 degrees at tt). `tests/faults/compare_crossed.patch` joins the compare units to bus P crossed in the layout script, which LVS must catch. `tests/faults/read_pointer.patch` reads the keep unit one unit early, so each compare subtracts the sample 17 periods back, and the row logic_bench must then fail (a copy run straight made 108,481 failures).

## Benches and CPU time

The times are the wall time of each run in the whole sign-off run at commit 44630c4 (the model's benches: CPU time of the runs named, made with `signoff sim`), one ngspice thread a run and at most eight runs at once on this project's 8-core machine. The runs' CPU (user) time added up to 12% less than these. The whole CI took 22.3 minutes of wall time and 146.6 CPU minutes (user time) with the sign-off of `signoff/batrel.toml`, before the sign-off of `signoff/sc_array.toml`, which took 2.9 CPU minutes in its own run. A second fresh-clone CI at commit 23bc7fb, with both configurations, ended green (SIGNOFF OPEN for batrel, SIGNOFF PASS for sc_array, 5 passed, 0 failed) in 28.1 minutes and 195.9 CPU minutes, every run about 30% slower on the same machine, so the 160 CPU minutes that CI aims at is not held in every run and stays listed. With the model's benches, the fresh-clone CI at commit 33165a3 ended green (SIGNOFF OPEN for batrel, SIGNOFF PASS for sc_array, 9 passed, 0 failed) in 44.8 minutes and 271.0 CPU minutes, while a 20-minute run of `make ber` shared the machine, against the plan's 185 CPU minutes with every part built. With the logic bench, the OpenROAD flow and the read-pointer fault added, the fresh-clone CI at commit 32c58dc (`HOME=$(mktemp -d) CI=true bash .ci/run`) ended green (SIGNOFF OPEN for batrel with 27 of 30 rows met and 3 of 3 faults caught, SIGNOFF PASS for sc_array, 13 tests passed) in 49.1 minutes of wall time and 250.7 CPU minutes of user time (1.8 of system), while the 30-sample `make array-mismatch` record ran two simulations beside it. On a 2-core machine that is about 125 minutes, over CI's 120, so ci_cpu_budget stays listed. A second fresh-clone CI at commit 1c23b03, alone on the machine, ended green the same way in 37.2 minutes of wall time and 219.6 CPU minutes of user time (1.7 of system), still over the plan's 185. The fresh-clone CI at commit 223b0a7, with the search of commit 006b5f3, ran on a slower machine, where each bench took about 2.7 times its recorded CPU time (the receiver 42 to 44 CPU minutes a corner). It ended with SIGNOFF FAIL for batrel after 95.0 minutes of wall time and 540.4 CPU minutes of user time (8.8 of system): every row and planted fault held as listed (28 of 32 items, the 3 missed rows in `signoff/pending`, 3 of 3 faults caught, 13 tests passed), but the powerdown bench, which now carries 4,847 kit cells of the routed logic, was stopped at its 20-minute limit (ngspice exit -9). The sc_array configuration did not run after that failure. A standalone run showed the cause: the deck's whole copy of the routed logic needed more than the machine's 24 GB and was stopped by the out-of-memory killer. With the logic weighed by pin state (commit cb56827), the fresh-clone CI (`HOME=$(mktemp -d) CI=true bash .ci/run`) ended green on the same slower machine: SIGNOFF OPEN for batrel with 29 of 32 rows met (the 3 missed rows in `signoff/pending`) and 3 of 3 faults caught, SIGNOFF PASS for sc_array, 15 tests passed, in 88.3 minutes of wall time and 499.5 CPU minutes of user time (2.4 of system). powerdown_current read 0.572 uA there, and every other figure as in the run at 223b0a7. A second fresh-clone CI at commit 57220f6 ended the same way in 89.7 minutes of wall time and 503.9 CPU minutes of user time (2.2 of system). The fresh-clone CI at commit 781a575 (documents and the search-lock record since then) ended the same way, every figure as at cb56827, in 84.4 minutes of wall time and 477.1 CPU minutes of user time (2.1 of system). The fresh-clone CI at commit 9abfaec (documents only since then) ended the same way, every figure as at cb56827, in 69.4 minutes of wall time and 417.3 CPU minutes of user time (2.1 of system).

| Bench | What it runs | Corners | Time a run |
|---|---|---|---|
| receiver | whole receiver from enable, 10.55 us, 100 mV peak of data, differential, interferer at +12 dB, window one sample early, extracted array | tt ss ff | 15.5 to 16.5 min |
| mismatch | whole receiver from enable, 6.55 us, 30 mV peak of data, differential, interferer at +12 dB, three seeds, extracted array | tt ss ff | 9.0 to 10.4 min |
| power | whole receiver from enable, 2.6 us, then the logic's gate-level activity run and OpenSTA | tt | 3.8 min |
| powerdown | whole receiver with pd high at 70 C, each block's supply through a 1 Ohm sense resistor, and the logic as kit cells weighed by pin state, 250 ns | tt at 70 C | 67 CPU s with `signoff sim` |
| array | bias, clock generator, preamp, extracted array with timed selects, sign comparator, chopper and integrator, 2.6 us | tt ss ff | 3.9 to 4.1 min |
| model | block simulations at the corner (preamp AC and noise, start-up and clock timing, array pairs through the integrator, comparator flip points and noise), then 48 lock runs of 1,060 symbols and 512 short runs on the model in Icarus | ss | about 8.5 CPU min (the runs 415 CPU s at commit 039e976, the block simulations about 90) |
| model_noise | the same block simulations, then 100,000 bits at 16 dB Eb/N0 | ss | about 4 CPU min |
| model_interferer | the same block simulations, then the 48 lock runs at +18 dB | ss | about 3.6 CPU min |
| agreement | the same block simulations, the whole receiver on transistors for 5 us at 30 mV peak of data, differential, with the extracted array, then the model | tt | about 10.5 CPU min (run `agree2`) |
| logic_bench | the logic beside the model in Icarus, 32 cases, fixed slow-corner parameters | none | 42 CPU s with `signoff sim` (21 s for the cases) |
| bus_cap | bus P of the extracted array and one sampling capacitor by AC at 1 MHz | tt ss ff | 3 s |
| preamp_ac | preamp into the extracted array in ph1 by AC (gain, phase and sampled phase at 20 MHz, high-pass corner, 1 MHz rejection), and the ph1e fall from a 40 ns transient | tt ss ff | 14 to 17 s |
| ota_loop | integrator loop gain in its integrate, hold and reset states, by AC | tt ss ff, ss at 0 and 70 C | 2 to 5 s |
| cmfb | integrator alone from enable, 2 us, with its input offset read in reset, and ten mismatch samples | tt ss ff | 6 to 7 s a run |
| bias_start | bias from pd release, a 1 us ramp, a forced zero-current state and a 1 ms ramp with pd low | tt ss ff | 3 to 4 s |
| mux | test mux on-resistance sweep | ss | under 1 s |
| cmp_trim | comparator flip point at trim codes 0, 15, 16 and 31, decision time, current, at reltol=1e-4 | tt ss ff | 10 to 11 s |
| slicer | slicer flip point against the threshold taps, before and after a trim search, at reltol=1e-4 | tt ss ff | 18 to 20 s |
| slicer_memory | slicer deciding 20 mV from the threshold a window after a full-scale 1 and after a full-scale 0, with the top-plate residue | tt ss ff | 13 to 15 s |
| sc_array_pair | extracted array alone: bus P by AC, one pair written and shared (`signoff/sc_array.toml`) | tt ss ff | about 52 CPU s |
| logic_flow | reads the final reports of `make flow`, which runs once in `make all` | once, at the flow's own slow and fast corners (no_corners) | 1.2 s; the flow 1,166 s user and 22.7 s system CPU, 675 s wall on 2 cores (commit 006b5f3) |
| slicer_ramp | bias, clock generator, slicer and co-simulated logic on a quasi-static 1 ms ramp with pd low, then after a pd release, 0.25 ns steps (run with `signoff sim`, not in the whole run) | tt ss ff | about 7.7 CPU min |

The receiver decks solve by KLU (`.option klu`). Against ngspice's default Sparse 1.3 on the receiver deck at tt, ss and ff, KLU gave every decision the same and every end-of-window level within 3.7 mV in 0.7 of the time (runs `out_sparse` and `out_klu`, schematic). They run at `.tran 1n` with xtrtol=7, because any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, and by Gear's method. With the trapezoidal rule at that tolerance, ngspice took 0.5 ns steps through a comparator's regeneration and flipped decided latches at ff. At ff with mismatch (seed 2), Gear's method at xtrtol=7 and the trapezoidal rule at the default tolerance agreed on every decision, on the trim codes within 2 and on the end-of-window levels within 7 mV of 186 mV (runs `mmgear_ff` and `mmtight_ff`). An earlier comparison at tt with the trapezoidal rule, against a run at `.tran 0.1n` with ngspice's defaults, read every 1 level 1.6 to 1.7% low and every 0 level 0.4 to 5.3 mV low. Note that a comparison with the model within 10% must allow for such differences.

The receiver configuration moves the extracted array's couplings under 0.1 fF to ground, except those of bus P, which cut a 2 us receiver slice at tt from 222 to 168 CPU s. At tt the receiver deck on the full extraction gave the same decisions and end-of-window levels within 8.5 mV of the lumped one (run `out_nolump2`, 19.9 CPU minutes). A 2-core machine needs about 75 minutes of CI's 120 at 150 CPU minutes, and about 100 at the second run's 196.

## Documents

- `doc/datasheet.rst`: what a designer needs to drop Batrel into a chip, with its performance table and main curves.
- `doc/integrator.png`, `doc/lock_time.png` and `doc/lock_time.txt`: the datasheet's integrator and lock-time curves, made by `make plots`.
- `records/`: the longer records above, each results file with its deck and configuration.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
- `doc/sc_array_layout.png`: the drawn array, made by `make layout-png`.
- `doc/ber.txt` and `doc/ber.png`: the model's bit error rate against Eb/N0 at ss, made by `make ber`.
- `doc/design_review.rst`: the findings of the design reviews, with their status and the test that covers each.
