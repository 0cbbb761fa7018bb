#!/usr/bin/env bash
# ==============================================================================
# reset.sh    Icarus reset test of the controller
# ==============================================================================
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}

for tool in iverilog vvp make; do
    command -v "$tool" > /dev/null || { echo "reset: $tool not found" >&2; exit 2; }
done

sources=$(make -s --no-print-directory -f "$root/rtl/rtl.mk" rtl_sources)
[ -n "$sources" ] || { echo "reset: no RTL sources listed in rtl/rtl.mk" >&2; exit 2; }
files=()
for source in $sources; do
    [ -f "$root/$source" ] || { echo "reset: $source is missing" >&2; exit 2; }
    files+=("$root/$source")
done
testbench=$root/benches/reset_tb.sv
[ -f "$testbench" ] || { echo "reset: $testbench is missing" >&2; exit 2; }

cd "$dir"

iverilog -g2012 -Wall -o reset.vvp -s pelmdll_reset_tb "${files[@]}" "$testbench" > compile.log 2>&1 \
    || { cat compile.log >&2; echo "reset: iverilog failed" >&2; exit 1; }
vvp -n reset.vvp > run.log 2>&1 || { cat run.log >&2; echo "reset: vvp failed" >&2; exit 1; }

# Every figure must be there exactly once, as a whole number
for figure in unknown_outputs cycles reset_value_errors readback_errors locks clock_enables ref_losses; do
    count=$(grep -c -E "^$figure = [0-9]+$" run.log || true)
    [ "$count" = 1 ] || { cat run.log >&2; echo "reset: $figure missing or repeated" >&2; exit 1; }
    grep -E "^$figure = " run.log
done
cycles=$(awk '$1 == "cycles" { print $3 }' run.log)
[ "$cycles" -gt 0 ] || { echo "reset: no cycle was checked" >&2; exit 1; }

# CPU seconds of the compile and the run. times must run in this shell, not
# in a subshell, to see its children.
times > cpu.times
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.3f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.times
