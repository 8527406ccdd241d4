# Batrel logic synthesis to sky130_fd_sc_hd
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_slang logic/batrel_logic.sv logic/batrel_pins.sv --top batrel_pins
yosys synth -top batrel_pins -flatten

# map to kit cells, leaving out the low-power cells
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean

yosys stat -liberty $liberty
yosys write_verilog -noattr build/logic/batrel_pins.synth.v

# write a bit-level copy for the kit-cell SPICE netlist
yosys splitnets -ports -format _
yosys opt_clean -purge
yosys write_verilog -noattr build/logic/batrel_pins.flat.v
