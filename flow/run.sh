#!/usr/bin/env bash
# Runs the stock ORFS flow on lo_fcount into a work folder: flow/run.sh WORK [TARGET]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK [TARGET]}
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Run make from the work folder, so that files the tools drop in their own
# folder land there and not in FLOW_HOME.
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "$target"
