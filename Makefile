# Batrel build

BUILD := build
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3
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

.PHONY: all logic walk flow synth layout layout-png extract test signoff check search crossings ber plots search-lock clean
.PHONY: window-offset startup-phase array-mismatch

all: logic walk flow synth layout extract

# logic for d_cosim inside ngspice, built by Verilator
logic: $(BUILD)/logic/batrel_pins.so

$(BUILD)/logic/batrel_pins.so: $(LOGIC)
	$(verilate)

# the pin wrapper around a walking-one stand-in, for the pin-order test
walk: $(BUILD)/walk/batrel_pins.so

$(BUILD)/walk/batrel_pins.so: logic/batrel_pins.sv tests/cosim/walk_logic.sv circuits/logic_io.spice
	$(verilate)

# the logic through the kit's stock OpenROAD flow, routed at the slow and fast corners
flow: $(BUILD)/flow/batrel_pins.routed.v

$(BUILD)/flow/batrel_pins.routed.v: $(LOGIC) flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/corner_report.tcl
	WORK_HOME=$(abspath $(BUILD)/flow) bash flow/run_flow.sh

# the routed logic in power-down as kit-cell SPICE, one cell for each cell type and pin state, with
# the state of every net from a gate-level run of the routed netlist in Icarus with pd high
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
synth: $(BUILD)/logic/batrel_pd_cells.spice

$(BUILD)/logic/pd_state.vcd: $(BUILD)/flow/batrel_pins.routed.v benches/powerdown/tb_pd_state.sv
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(@D)/pd_state $(KIT_CELLS)/verilog/primitives.v \
		$(KIT_CELLS)/verilog/sky130_fd_sc_hd.v $< benches/powerdown/tb_pd_state.sv
	cd $(@D) && vvp -n pd_state > pd_state.log
	test -s $@

$(BUILD)/logic/batrel_pd_cells.spice: $(BUILD)/flow/batrel_pins.routed.v $(BUILD)/logic/pd_state.vcd \
		scripts/pd_cells_spice.py scripts/cells_spice.py
	python3 scripts/pd_cells_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $(BUILD)/logic/pd_state.vcd $@

# the sampling array's layout, drawn by its script with klayout.db
layout: $(BUILD)/layout/sc_array.gds

$(BUILD)/layout/sc_array.gds: scripts/sc_array_layout.py
	mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# the array as extracted for the receiver benches, with its smallest couplings moved to ground
# The script moves 4,862 of the 8,070 extracted capacitors. On an earlier drawing of the array the
# couplings under 0.1 fF held 1.9% of the capacitance, and moving them cut the receiver's CPU time
# by a quarter. Every coupling of bus P stays.
extract: $(BUILD)/extracted/sc_array.lumped.spice

$(BUILD)/extracted/sc_array.lumped.spice: $(BUILD)/layout/sc_array.gds scripts/lump_couplings.py circuits/sc_array.spice circuits/sc_unit.spice circuits/driver.spice
	signoff extract signoff/sc_array.toml sc_array > $(BUILD)/layout/extract.log 2>&1 || { tail -20 $(BUILD)/layout/extract.log; exit 1; }
	python3 scripts/lump_couplings.py $(BUILD)/extracted/sc_array.spice $@ 1e-16 bus_p bus_n

# the picture of the array in the documents, committed
layout-png: $(BUILD)/layout/sc_array.gds
	$(PYTHON_EXE) scripts/sc_array_layout.py --png doc/sc_array_layout.png $<

# the project's own tests
test: all
	bash tests/run_tests.sh

# every sign-off configuration, whole
signoff: all
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# the README's test command
check: test signoff

# edge search cases on the real-number model, from every edge position and carrier offset, outside CI
# SEARCH_ARGS names the parameter file that the model bench writes for one corner, and SEARCH_NOTE,
# a sentence for the results file, says where it came from.
search:
	@test -n "$(SEARCH_ARGS)" || { echo "search: set SEARCH_ARGS to the model's parameter file"; exit 1; }
	@command -v /usr/bin/time > /dev/null || { echo "search: /usr/bin/time is needed for the CPU time"; exit 1; }
	mkdir -p $(BUILD)/search
	/usr/bin/time -o $(BUILD)/search/time.txt -f 'CPU time of the run: %U s user, %S s system, %e s wall' \
	    python3 model/search_cases.py $(SEARCH_ARGS) model/search_results.txt --out $(BUILD)/search --note "$(SEARCH_NOTE)"
	@{ echo; cat $(BUILD)/search/time.txt; } >> model/search_results.txt
	@cat $(BUILD)/search/time.txt

# the block benches once at the crossings of the supply, temperature and passive ranges, outside CI
crossings:
	@mkdir -p $(BUILD)/crossings
	@command -v /usr/bin/time > /dev/null || { echo "crossings: /usr/bin/time is needed for the CPU time"; exit 1; }
	@config=crossings/batrel_crossings.toml; out=$(BUILD)/crossings; \
	benches=$$(awk '/^\[\[bench\]\]/ { getline; gsub(/name = |"/, ""); print }' $$config); \
	decks=$$(awk -F '"' '/^deck = / { print $$2 }' $$config); \
	source="circuits and benches at commit $$(git rev-parse --short HEAD)"; \
	git diff --quiet HEAD -- circuits $$decks || source="$$source with local changes"; \
	echo "crossings: running" $$benches "at every crossing, two simulations at a time, logs in $$out/runs"; \
	/usr/bin/time -q -f 'CPU time: %U s user, %S s system, %e s wall' -o $$out/time.txt \
	    signoff sim $$config $$benches -j 2 --out $$out/runs > $$out/sim.log 2>&1; \
	status=$$?; \
	cat $$out/sim.log; \
	if [ "$$status" -gt 1 ] || ! grep -q '^Not a sign-off' $$out/sim.log; then \
	    echo "crossings: signoff could not run (exit $$status), crossings/results.txt left as it was"; exit 1; fi; \
	{ echo "Generated by \`make crossings\` from the schematic, $$source"; \
	  echo; cat $$out/sim.log; echo "signoff exit status: $$status"; cat $$out/time.txt; \
	  echo; echo "Figures printed by each run"; \
	  for bench in $$benches; do for run in $$(ls -v $$out/runs/spec/$$bench); do \
	      echo; echo "$$bench $$run"; \
	      grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$' $$out/runs/spec/$$bench/$$run/run.log || echo "(none)"; \
	  done; done; } > crossings/results.txt; \
	echo "crossings: signoff exit $$status, figures and rows written to crossings/results.txt"

# plotting, with matplotlib from the package registry in an environment of its own
PLOT_PYTHON := $(BUILD)/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet matplotlib

# bit error rate of the model against Eb/N0 at ss, about 25 CPU minutes outside CI, table and plot committed
ber: extract $(PLOT_PYTHON)
	@mkdir -p $(BUILD)/ber
	@source="model at commit $$(git rev-parse --short HEAD)"; \
	git diff --quiet HEAD -- model logic benches/model circuits || source="$$source with local changes"; \
	echo "ber: running signoff sim of model_sweep at ss, log in $(BUILD)/ber/sim.log"; \
	signoff sim signoff/batrel.toml model_sweep --corner ss --out $(BUILD)/ber/runs > $(BUILD)/ber/sim.log 2>&1; \
	status=$$?; \
	if [ "$$status" -gt 1 ]; then tail -20 $(BUILD)/ber/sim.log; echo "ber: signoff could not run (exit $$status)"; exit 1; fi; \
	$(PLOT_PYTHON) scripts/ber_table.py $(BUILD)/ber/runs/spec/model_sweep/ss/command.log doc/ber.txt \
	    --png doc/ber.png --source "bench model_sweep at ss, $$source"

# datasheet curves: the integrator at tt on transistors and the model (bench agreement, about
# 11 CPU minutes), and lock time by starting phase on the model at ss (bench model, about 4)
plots: all $(PLOT_PYTHON)
	@mkdir -p $(BUILD)/plots
	@source="commit $$(git rev-parse --short HEAD)"; \
	git diff --quiet HEAD -- model logic benches circuits || source="$$source with local changes"; \
	for run in "agreement tt" "model ss"; do \
	    set -- $$run; \
	    echo "plots: running signoff sim of $$1 at $$2, log in $(BUILD)/plots/$$1.log"; \
	    signoff sim signoff/batrel.toml $$1 --corner $$2 --out $(BUILD)/plots/$$1 > $(BUILD)/plots/$$1.log 2>&1; \
	    status=$$?; \
	    if [ "$$status" -gt 1 ]; then tail -20 $(BUILD)/plots/$$1.log; echo "plots: signoff could not run $$1 (exit $$status)"; exit 1; fi; \
	done; \
	$(PLOT_PYTHON) scripts/datasheet_plots.py integrator $(BUILD)/plots/agreement/spec/agreement/tt doc/integrator.png \
	    --title "Batrel integrator at tt, 30 mV, extracted array ($$source)" && \
	$(PLOT_PYTHON) scripts/datasheet_plots.py lock $(BUILD)/plots/model/spec/model/ss/command.log doc/lock_time.txt doc/lock_time.png \
	    --source "bench model at ss, $$source" --title "Batrel model at ss, lock time by starting phase"

# R13: the whole receiver at tt from enable until lock, then data at 300 mV, about 74 CPU
# minutes outside CI, its lines committed in records/search_lock.txt
search-lock: all
	@mkdir -p $(BUILD)/search_lock
	@source="commit $$(git rev-parse --short HEAD)"; \
	git diff --quiet HEAD -- circuits benches logic records || source="$$source with local changes"; \
	echo "search-lock: running signoff sim of records/search_lock.toml at tt, log in $(BUILD)/search_lock/sim.log"; \
	/usr/bin/time -f "%U" -o $(BUILD)/search_lock/time.txt \
	    signoff sim records/search_lock.toml search_lock --corner tt --out $(BUILD)/search_lock/runs > $(BUILD)/search_lock/sim.log 2>&1; \
	status=$$?; \
	if [ "$$status" -gt 1 ]; then tail -20 $(BUILD)/search_lock/sim.log; echo "search-lock: signoff could not run (exit $$status)"; exit 1; fi; \
	log=$(BUILD)/search_lock/runs/spec/search_lock/tt/run.log; \
	test -s $$log || { echo "search-lock: no run log $$log"; exit 1; }; \
	grep -q '^correct_bits = ' $$log || { echo "search-lock: the run printed no correct_bits"; exit 1; }; \
	{ echo "Generated by \`make search-lock\` (records/search_lock.sp) from $$source, tt, whole receiver with the array as extracted and the other blocks as schematics, $$(cat $(BUILD)/search_lock/time.txt) s of CPU time"; echo; \
	  grep -E '^(lock_symbols|first_symbol_after_lock|bit of symbol|correct_bits|first_window_offset) ' $$log; } > records/search_lock.txt; \
	cat records/search_lock.txt

# longer transistor records of the design review, outside CI, results committed under records/
# Each target runs its configuration in records/ two simulations at a time into RECORDS_OUT and
# then writes its results file. RECORD_RUNS=no writes the file again from the runs already there.
RECORDS_OUT ?= $(BUILD)/records
RECORD_RUNS ?= yes

# run a record and write its results: $(1) name, $(2) target, $(3) writer options, $(4) samples
define record
	@if [ "$(RECORD_RUNS)" != no ]; then \
	    records/run_record.sh records/$(1).toml $(1) $(RECORDS_OUT)/$(1) $(4); \
	    echo "$$?" > $(RECORDS_OUT)/$(1)/record_status.txt; fi
	@test -s $(RECORDS_OUT)/$(1)/source.txt || { echo "$(2): no runs in $(RECORDS_OUT)/$(1)"; exit 1; }
	python3 records/write_results.py $(1) $(RECORDS_OUT)/$(1) records/$(1).txt \
	    --config records/$(1).toml --bench $(1) $(3) \
	    --header "Generated by \`make $(2)\` (records/$(1).sp, written by records/write_results.py) from $$(cat $(RECORDS_OUT)/$(1)/source.txt)"
	@test "$$(cat $(RECORDS_OUT)/$(1)/record_status.txt 2>/dev/null)" = 0 || { echo "$(2): some runs could not run"; exit 1; }
endef

# DR1: the receiver with its first window one sample early and late, at ss and ff, about 2 CPU hours
window-offset: all
	$(call record,window_offset,window-offset)

# DR3: pd released at 16 points of a clock period at tt, about 70 CPU minutes
startup-phase: all
	$(call record,startup_phase,startup-phase)

# DR6: 30 mismatch samples of the array, integrator and sign comparator at ff, about 2.5 CPU hours
array-mismatch: all
	$(call record,array_mismatch,array-mismatch,--corner ff --samples 30 --total $(RECORDS_OUT)/array_mismatch/time.txt,30)

clean:
	rm -rf $(BUILD)
