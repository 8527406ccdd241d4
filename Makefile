# Batrel build

ROOT := $(abspath .)
BUILD := build
LOGIC := logic/batrel_logic.sv logic/batrel_pins.sv

.PHONY: all logic test signoff clean

all: logic

# logic compiled for d_cosim inside ngspice
logic: $(BUILD)/logic/batrel_pins

$(BUILD)/logic/batrel_pins: $(LOGIC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC)

# edge search on a sampled-signal model
test: logic
	bash tests/run_tests.sh

signoff: all
	signoff run signoff/batrel.toml

clean:
	rm -rf $(BUILD)
