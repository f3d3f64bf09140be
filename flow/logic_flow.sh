#!/bin/sh
# Conversion logic through the stock ORFS flow on sg13g2_stdcell, with its timing, checks and power
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
reports=$work/signoff
results=$work/results/ihp-sg13g2/conversion_control/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
    echo "logic_flow: $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$reports"

# Yosys's abc can hang when TMPDIR is long.
export TMPDIR=/tmp
export FLOW_ROOT="$root"
export FLOW_ODB="$results/6_final.odb"
export FLOW_SPEF="$results/6_final.spef"
export FLOW_SDC="$root/flow/conversion_control.sdc"
export FLOW_REPORTS="$reports"

# synthesis to routed layout
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || fail "ORFS failed, see $work/flow.log"
for file in "$FLOW_ODB" "$FLOW_SPEF" "$results/6_final.v"; do
    test -s "$file" || fail "ORFS left no $file"
done

# timing, one Liberty corner a session, each against its corner's logic_delay
for corner in slow_1p08V_125C:0.70 fast_1p32V_m40C:0.25; do
    liberty=${corner%%:*}
    mkdir -p "$reports/$liberty"
    FLOW_LIBERTY="$platform/lib/sg13g2_stdcell_$liberty.lib" FLOW_REPORTS="$reports/$liberty" \
        FLOW_LOGIC_DELAY=${corner##*:} \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$reports/$liberty/timing.log" 2>&1 \
        || fail "timing at $liberty failed, see $reports/$liberty/timing.log"
done

# routing faults
openroad -no_init -threads 2 -exit "$root/flow/checks.tcl" > "$reports/checks.log" 2>&1 \
    || fail "checks failed, see $reports/checks.log"

# activity at the adc bench's stimulus
# Icarus skips the ifnone paths of the cell models with a warning. They carry no function.
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -o "$reports/power.vvp" "$root/flow/power_tb.sv" "$results/6_final.v" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$reports/power_sim.log" 2>&1 \
    || fail "the power testbench did not compile, see $reports/power_sim.log"
(cd "$reports" && vvp -n power.vvp >> power_sim.log 2>&1) \
    || fail "the power testbench failed, see $reports/power_sim.log"
grep -qx 'words = [1-9][0-9]*' "$reports/power_sim.log" || fail "the power testbench saw no word"

FLOW_LIBERTY="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" FLOW_VCD="$reports/power.vcd" \
    openroad -no_init -exit "$root/flow/power.tcl" > "$reports/power.log" 2>&1 \
    || fail "power analysis failed, see $reports/power.log"
grep -q 'Annotated [1-9][0-9]* pin activities' "$reports/power.log" \
    || fail "no activity annotated, see $reports/power.log"

# figures
figure() {
    values=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2")
    test -n "$values" && test "$(echo "$values" | wc -l)" -eq 1 || fail "no single $1 in $2"
    echo "$values"
}
smaller() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

slow=$reports/slow_1p08V_125C/timing.log
fast=$reports/fast_1p32V_m40C/timing.log
setup_slow=$(figure setup_slack_ns "$slow")
setup_fast=$(figure setup_slack_ns "$fast")
hold_slow=$(figure hold_slack_ns "$slow")
hold_fast=$(figure hold_slack_ns "$fast")
violations=$(figure violations "$reports/checks.log")
power=$(figure power_mw "$reports/power.log")

echo "setup_slack_ns = $(smaller "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(smaller "$hold_slow" "$hold_fast")"
echo "violations = $violations"
echo "power_mw = $power"
