#!/usr/bin/env bash
# Counter RTL bench in Icarus; prints failures, unknown outputs and readings
set -euo pipefail
work=${SIGNOFF_DIR:-build/counter_rtl}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/lo_fcount_tb.vvp" rtl/lo_fcount.sv tests/rtl/lo_fcount_tb.sv
vvp -n "$work/lo_fcount_tb.vvp" | tee "$work/counter_rtl.log"
# a bench that stopped early prints no totals, which must fail
grep -q '^failures = [0-9]' "$work/counter_rtl.log"
grep -q '^unknown_outputs = [0-9]' "$work/counter_rtl.log"
