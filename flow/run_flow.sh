#!/usr/bin/env bash
# Batrel logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${WORK_HOME:-$root/build/flow}
cores=${NUM_CORES:-2}
results=$work/results/sky130hd/batrel_pins/base
reports=$work/reports/sky130hd/batrel_pins/base
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
command -v /usr/bin/time > /dev/null || { echo "flow: /usr/bin/time is needed for the CPU time"; exit 1; }

# start from an empty work folder, so that no stage is reused from an older run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run the stock flow from RTL to the filled, routed design
# Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
echo "flow: ORFS on sky130hd, $cores cores, log in $work/flow.log"
status=0
TMPDIR=/tmp /usr/bin/time -o "$work/time.txt" -f 'CPU time of the flow: %U s user, %S s system, %e s wall' \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores \
    > "$work/flow.log" 2>&1 || status=$?
cat "$work/time.txt"
if [ "$status" != 0 ]; then
    tail -30 "$work/flow.log"
    echo "flow: ORFS failed (exit $status)"
    exit 1
fi
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds 6_final.sdc; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing"; exit 1; }
done
[ -s "$reports/6_corners.rpt" ] || { echo "flow: $reports/6_corners.rpt is missing"; exit 1; }
[ -e "$reports/5_route_drc.rpt" ] || { echo "flow: $reports/5_route_drc.rpt is missing"; exit 1; }

# write the routed netlist with its tap cells, for the power benches
# The flow's own 6_final.v leaves out every cell without logic. Taps are in the layout, so they
# stay, while fill cells hold no device and are left out.
cat > write_netlist.tcl <<TCL
read_db $results/6_final.odb
write_verilog -remove_cells {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8} $work/batrel_pins.routed.v
TCL
openroad -no_init -no_splash -exit write_netlist.tcl > write_netlist.log 2>&1 \
    || { cat write_netlist.log; echo "flow: the routed netlist was not written"; exit 1; }
[ -s batrel_pins.routed.v ] || { echo "flow: $work/batrel_pins.routed.v is empty"; exit 1; }
echo "flow: done, reports in $reports, routed netlist $work/batrel_pins.routed.v"
