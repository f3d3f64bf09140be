#!/bin/sh
# Reset test of the conversion logic in Icarus
set -eu
cd "$(dirname "$0")/.."
work=build/rtl/reset
mkdir -p "$work"
iverilog -g2012 -o "$work/reset.vvp" rtl/conversion_control_reset_tb.sv rtl/conversion_control.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -v '^unknown_outputs = ' "$work/reset.log" || true
grep -x 'unknown_outputs = [0-9][0-9]*' "$work/reset.log" || { echo "reset test printed no count" >&2; exit 1; }
