#!/usr/bin/env bash
# Batrel's own tests
set -u
cd "$(dirname "$0")/.."
root=$PWD
passed=0
failed=0

record() {
    if [ "$2" = 0 ]; then
        passed=$((passed + 1)); echo "test $1: passed"
    else
        failed=$((failed + 1)); echo "test $1: FAILED"
    fi
}

# check every logic pin through d_cosim
walk_pins() {
    local folder=$root/build/walk
    [ -s "$folder/batrel_pins.so" ] || { echo "walk: $folder/batrel_pins.so is missing"; return 1; }
    sed "s#\$ROOT/build/logic/batrel_pins.so#$folder/batrel_pins.so#" circuits/logic_io.spice > "$folder/logic_io.spice"
    cp tests/cosim/walk.sp "$folder/walk.sp"
    (cd "$folder" && ngspice -b walk.sp > walk.log 2>&1) || { echo "walk: ngspice failed, see $folder/walk.log"; return 1; }
    grep -E '^(walk:|pins_)' "$folder/walk.log"
    grep -qx 'pins_in_place = 53' "$folder/walk.log" && grep -qx 'pins_checked = 53' "$folder/walk.log"
}

echo "running the pin-order test through d_cosim"
walk_pins; record walk_pins $?

# move the window in the middle of data and read every bit on dclk
window_moves() {
    local folder=$root/build/moves
    mkdir -p "$folder"
    iverilog -g2012 -o "$folder/tb_moves" logic/batrel_logic.sv model/batrel_channel.sv tests/logic/tb_moves.sv \
        > "$folder/iverilog.log" 2>&1 || { cat "$folder/iverilog.log"; echo "moves: iverilog failed"; return 1; }
    vvp -n "$folder/tb_moves" > "$folder/moves.log" 2>&1 || { tail -20 "$folder/moves.log"; echo "moves: vvp failed"; return 1; }
    grep -E ': (moves|reads|passed|FAILED|listed miss)|^summary' "$folder/moves.log"
    grep -Eq '^summary: cases [0-9]+, passed [0-9]+, failed 0, listed misses [0-9]+$' "$folder/moves.log"
}

echo "running the window-move bench in Icarus"
window_moves; record window_moves $?

echo "running the edge search cases' tests"
python3 -m unittest tests/model/test_search_cases.py; record search_cases $?

echo "running the power script's tests"
python3 -m unittest tests/power/test_logic_power.py; record power_script $?

echo "running the kit-cell netlist writer's tests"
python3 -m unittest tests/netlist/test_cells_spice.py; record cells_spice $?

echo "running the power-down cell writer's tests, and its weighed cells against a whole copy on the kit"
python3 -m unittest tests/netlist/test_pd_cells_spice.py; record pd_cells_spice $?
python3 -m unittest tests/netlist/test_pd_cells_kit.py; record pd_cells_kit $?

echo "running the flow figures reader's tests"
python3 -m unittest tests/flow/test_flow_figures.py; record flow_figures $?

echo "running the coupling lumping's tests"
python3 -m unittest tests/extract/test_lump_couplings.py; record lump_couplings $?

echo "running the model runner's and the agreement's tests"
python3 -m unittest tests/model/test_run_model.py; record model_readers $?

echo "running the bit error table's tests"
python3 -m unittest tests/model/test_ber_table.py; record ber_table $?

echo "running the logic bench's readers' tests"
python3 -m unittest tests/logic/test_run_logic_bench.py; record logic_bench_readers $?

echo "running the datasheet plots' readers' tests"
python3 -m unittest tests/plots/test_datasheet_plots.py; record datasheet_plots $?

echo "running the model parameter script's tests"
python3 -m unittest tests/model/test_parameters.py; record model_parameters $?

echo "running the record writer's tests"; python3 -m unittest tests/records/test_write_results.py; record record_writer $?

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
