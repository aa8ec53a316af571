#!/usr/bin/env bash
# Counter through the stock ORFS flow, then its figures from the flow's reports
set -euo pipefail
work=${SIGNOFF_DIR:-build/counter_flow}
mkdir -p "$work"
# a fresh flow folder, so that make reuses nothing from an older revision
rm -rf "$work/flow"
start=$(date +%s)
if ! NUM_CORES=2 bash flow/run.sh "$work/flow" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "counter_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "# flow wall time $(( $(date +%s) - start )) s on 2 cores"
python3 -m benches.counter_flow "$work/flow"
