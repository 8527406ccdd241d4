# Batrel build

BUILD := build
LOGIC := logic/batrel_logic.sv logic/batrel_pins.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# build the SystemVerilog prerequisites into a d_cosim library beside the target
define verilate
rm -rf $(@D) && mkdir -p $(@D)
cat $(filter %.sv,$^) > $(@D)/batrel_pins.v
cd $(@D) && ngspice -- vlnggen -sv -Wno-fatal --top-module batrel_pins batrel_pins.v > vlnggen.log 2>&1 \
	|| { tail -20 vlnggen.log; exit 1; }
test -s $@
endef

.PHONY: all logic walk test signoff check search clean

all: logic walk

# logic for d_cosim inside ngspice, built by Verilator
logic: $(BUILD)/logic/batrel_pins.so

$(BUILD)/logic/batrel_pins.so: $(LOGIC)
	$(verilate)

# the pin wrapper around a walking-one stand-in, for the pin-order test
walk: $(BUILD)/walk/batrel_pins.so

$(BUILD)/walk/batrel_pins.so: logic/batrel_pins.sv tests/cosim/walk_logic.sv circuits/logic_io.spice
	$(verilate)

# the project's own tests
test: all
	bash tests/run_tests.sh

# every sign-off configuration, whole
signoff: all
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# the README's test command
check: test signoff

# edge search on the sampled-signal channel, in Icarus
search:
	mkdir -p $(BUILD)/search
	iverilog -g2012 -o $(BUILD)/search/tb_search logic/batrel_logic.sv model/batrel_channel.sv tests/logic/tb_search.sv
	vvp -n $(BUILD)/search/tb_search

clean:
	rm -rf $(BUILD)
