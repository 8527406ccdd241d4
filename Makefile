# Batrel build

BUILD := build
export PDK_ROOT ?= /opt/pdk
LOGIC := logic/batrel_logic.sv logic/batrel_pins.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# build the SystemVerilog prerequisites into a d_cosim library beside the target
define verilate
rm -rf $(@D)/batrel_pins_obj_dir $@ && mkdir -p $(@D)
cat $(filter %.sv,$^) > $(@D)/batrel_pins.v
cd $(@D) && ngspice -- vlnggen -sv -Wno-fatal --top-module batrel_pins batrel_pins.v > vlnggen.log 2>&1 \
	|| { tail -20 vlnggen.log; exit 1; }
test -s $@
endef

.PHONY: all logic walk synth test signoff check search clean

all: logic walk synth

# logic for d_cosim inside ngspice, built by Verilator
logic: $(BUILD)/logic/batrel_pins.so

$(BUILD)/logic/batrel_pins.so: $(LOGIC)
	$(verilate)

# the pin wrapper around a walking-one stand-in, for the pin-order test
walk: $(BUILD)/walk/batrel_pins.so

$(BUILD)/walk/batrel_pins.so: logic/batrel_pins.sv tests/cosim/walk_logic.sv circuits/logic_io.spice
	$(verilate)

# the logic as sky130_fd_sc_hd cells, for power and leakage
synth: $(BUILD)/logic/batrel_pins.cells.spice

$(BUILD)/logic/batrel_pins.synth.v $(BUILD)/logic/batrel_pins.flat.v &: $(LOGIC) scripts/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c scripts/synth.tcl > /dev/null
	test -s $(BUILD)/logic/batrel_pins.synth.v && test -s $(BUILD)/logic/batrel_pins.flat.v

$(BUILD)/logic/batrel_pins.cells.spice: $(BUILD)/logic/batrel_pins.flat.v scripts/cells_spice.py
	python3 scripts/cells_spice.py $< $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# the project's own tests
test: all
	bash tests/run_tests.sh

# every sign-off configuration, whole
signoff: all
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# the README's test command
check: test signoff

# edge search on the sampled-signal channel, in Icarus, from every edge position
# for alternating, PRBS7 and 0011 data
search:
	mkdir -p $(BUILD)/search
	@set -e; for pattern in 0 1 2; do for edge in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do \
	    iverilog -g2012 -P tb_search.PATTERN=$$pattern -P tb_search.EDGE_NS=$$((edge * 625 / 10)).$$((edge * 625 % 10)) \
	        -o $(BUILD)/search/tb_search logic/batrel_logic.sv model/batrel_channel.sv tests/logic/tb_search.sv; \
	    printf 'pattern %s edge %s: ' $$pattern $$edge; vvp -n $(BUILD)/search/tb_search | grep '^summary'; \
	done; done | tee $(BUILD)/search/summary.txt

clean:
	rm -rf $(BUILD)
