# Batrel logic through the stock ORFS flow on sky130hd

BATREL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = batrel_pins
export DESIGN_NICKNAME = batrel_pins
export PLATFORM = sky130hd

export VERILOG_FILES = $(BATREL_ROOT)/logic/batrel_logic.sv $(BATREL_ROOT)/logic/batrel_pins.sv
export SDC_FILE = $(BATREL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# area before speed, since the slowest path uses a small part of the 62.5 ns period
export ABC_AREA = 1

# repair at both ends of the kit's range
# The specification's supply is 1.7 to 1.9 V from 0 to 70 C. The kit has no Liberty at those
# points, so the slowest view below it and the fastest above it stand in. At 1.6 V the cells are
# slower cold than hot: on the routed logic, ss at -40 C leaves 0.43 ns less setup slack than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# per-corner slack and violation counts in the final report
export POST_FINAL_REPORT_TCL = $(BATREL_ROOT)/flow/corner_report.tcl
