#!/bin/bash
# Record runs, two at a time
# usage: records/run_corners.sh CONFIG BENCH OUT
# Runs BENCH at every corner of CONFIG with signoff sim, each corner under /usr/bin/time, and
# leaves OUT/CORNER/sim.log, OUT/CORNER/time.txt and signoff's run folder OUT/CORNER/runs.
set -u
config=$1
bench=$2
out=$3

# check the tools and the configuration
command -v /usr/bin/time > /dev/null || { echo "run_corners: /usr/bin/time is needed for the CPU time"; exit 1; }
test -f "$config" || { echo "run_corners: no configuration $config"; exit 1; }
corners=$(awk '/^\[\[corner\]\]/ { getline; gsub(/name = |"/, ""); print }' "$config")
test -n "$corners" || { echo "run_corners: no corners in $config"; exit 1; }

# run each corner, two simulations at a time
mkdir -p "$out"
echo "run_corners: running $bench at" $corners "two at a time, logs in $out"
export config bench out
printf '%s\n' $corners | xargs -P 2 -I {} bash -c '
    mkdir -p "$out/{}"
    /usr/bin/time -q -f "%U %S %e" -o "$out/{}/time.txt" \
        signoff sim "$config" "$bench" --corner {} --out "$out/{}/runs" > "$out/{}/sim.log" 2>&1
    echo "$?" > "$out/{}/status.txt"
    echo "run_corners: {} done, signoff exit $(cat "$out/{}/status.txt"), $(cut -d" " -f1 "$out/{}/time.txt") s user"
'

# fail when signoff could not run a corner
failed=0
for corner in $corners; do
    status=$(cat "$out/$corner/status.txt" 2>/dev/null || echo missing)
    if [ "$status" != 0 ] && [ "$status" != 1 ]; then
        echo "run_corners: $corner could not run (signoff exit $status), see $out/$corner/sim.log"
        failed=1
    fi
done
exit $failed
