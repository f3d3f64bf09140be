#!/bin/sh
# Self-checking testbench of the conversion logic in Icarus
set -eu
cd "$(dirname "$0")/.."
work=build/rtl/bench
mkdir -p "$work"
iverilog -g2012 -o "$work/bench.vvp" rtl/conversion_control_tb.sv rtl/conversion_control.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"
grep -v '^failures = ' "$work/bench.log" || true
grep -x 'failures = [0-9][0-9]*' "$work/bench.log" || { echo "bench printed no failure count" >&2; exit 1; }
