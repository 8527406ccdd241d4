# Batrel logic constraints

set period 62.5

# logic clock from the clock generator
create_clock -name lclk -period $period [get_ports {in_bits[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks lclk]
set_clock_uncertainty -hold 0.05 [get_clocks lclk]

# on-chip variation, cells and wires, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Each input comes from an inverter about the size of inv_1 in the clock generator or a
# comparator latch. Each output drives one inverting driver, about 2 fF of gate and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {in_bits[*]}]
set_load 0.010 [all_outputs]

# comparator decisions
# sign_in and slice_in are the comparators' SR latches, which change once a period after the
# strobe in ph2. The strobe rises 4.3 to 6 ns before lclk falls and a decision takes about
# 1.1 ns, so the latches have settled by lclk's fall and change no sooner than 20 ns after its rise.
set comparators [get_ports {in_bits[3] in_bits[4]}]
set_input_delay -clock lclk -max [expr {$period / 2}] $comparators
set_input_delay -clock lclk -min 20 $comparators

# power-down and ready
# pd and ready come at any time and set every register through rst_async. After the release the
# synchroniser holds the sequencer in IDLE until the second rising edge, so the release has a
# period to reach every reset pin, and neither input has a hold check.
set resets [get_ports {in_bits[1] in_bits[2]}]
set_max_delay $period -ignore_clock_latency -from $resets
set_false_path -hold -from $resets

# array selects and controls
# Every select must move at least 10 ns away from the edges of the phase that it gates, and the
# transistor benches that show this drive the selects with no logic delay. Each output therefore
# gets 4 ns from the lclk edge that launches it, its clock tree included.
set_max_delay 4 -from [get_clocks lclk] -to [all_outputs]
