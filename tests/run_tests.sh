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

echo "running the power script's tests"
python3 -m unittest tests/power/test_logic_power.py; record power_script $?

echo "running the kit-cell netlist writer's tests"
python3 -m unittest tests/netlist/test_cells_spice.py; record cells_spice $?

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
