#!/bin/bash
# Record runs, two at a time
# usage: records/run_record.sh CONFIG BENCH OUT [SAMPLES]
# Without SAMPLES, BENCH runs at every corner of CONFIG, each corner under /usr/bin/time, into
# OUT/CORNER/sim.log, time.txt, status.txt and signoff's folder OUT/CORNER/runs. With SAMPLES,
# one signoff sim draws that many mismatch samples into OUT/runs. OUT/source.txt says which
# commit the runs came from and whether the record's sources had local changes.
set -u
config=$1
bench=$2
out=$3
samples=${4:-}

# check the tools and the configuration
command -v /usr/bin/time > /dev/null || { echo "run_record: /usr/bin/time is needed for the CPU time"; exit 1; }
test -f "$config" || { echo "run_record: no configuration $config"; exit 1; }
corners=$(awk '/^\[\[corner\]\]/ { getline; gsub(/name = |"/, ""); print }' "$config")
test -n "$corners" || { echo "run_record: no corners in $config"; exit 1; }

# note the source of the runs
rm -rf "$out"
mkdir -p "$out"
changed=$(git status --porcelain -- circuits benches logic records scripts signoff | awk '{ print $2 }' | tr '\n' ' ')
if [ -n "$changed" ]; then
    echo "commit $(git rev-parse --short HEAD) with local changes in ${changed% }" > "$out/source.txt"
else
    echo "commit $(git rev-parse --short HEAD) with no local changes" > "$out/source.txt"
fi

# draw the mismatch samples, two at a time
if [ -n "$samples" ]; then
    echo "run_record: running $samples mismatch samples of $bench, two at a time, log in $out/sim.log"
    /usr/bin/time -q -f "%U %S %e" -o "$out/time.txt" \
        signoff sim "$config" "$bench" --samples "$samples" -j 2 --out "$out/runs" > "$out/sim.log" 2>&1
    status=$?
    echo "$status" > "$out/status.txt"
    tail -3 "$out/sim.log"
    if [ "$status" -gt 1 ]; then
        echo "run_record: signoff could not run (exit $status), see $out/sim.log"
        exit 1
    fi
    exit 0
fi

# run each corner, two simulations at a time
echo "run_record: running $bench at" $corners "two at a time, logs in $out"
export config bench out
printf '%s\n' $corners | xargs -P 2 -I {} bash -c '
    mkdir -p "$out/{}"
    /usr/bin/time -q -f "%U %S %e" -o "$out/{}/time.txt" \
        signoff sim "$config" "$bench" --corner {} --out "$out/{}/runs" > "$out/{}/sim.log" 2>&1
    echo "$?" > "$out/{}/status.txt"
    echo "run_record: {} done, signoff exit $(cat "$out/{}/status.txt"), $(cut -d" " -f1 "$out/{}/time.txt") s user"
'

# fail when signoff could not run a corner
failed=0
for corner in $corners; do
    status=$(cat "$out/$corner/status.txt" 2>/dev/null || echo missing)
    if [ "$status" != 0 ] && [ "$status" != 1 ]; then
        echo "run_record: $corner could not run (signoff exit $status), see $out/$corner/sim.log"
        failed=1
    fi
done
exit $failed
