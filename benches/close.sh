#!/usr/bin/env bash
# ==============================================================================
# close.sh    Icarus cold start and close of the controller
# ==============================================================================
set -euo pipefail

[ $# = 2 ] || { echo "usage: close.sh LINE_FILE RATIO" >&2; exit 2; }
line_file=$1
ratio=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

for tool in iverilog vvp make; do
    command -v "$tool" > /dev/null || { echo "close: $tool not found" >&2; exit 2; }
done
[ -f "$line_file" ] || { echo "close: line file $line_file not found" >&2; exit 2; }
[[ $ratio =~ ^[0-9]+$ ]] || { echo "close: ratio $ratio is not a whole number" >&2; exit 2; }

# Sources
sources=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk rtl_sources)
[ -n "$sources" ] || { echo "close: rtl/rtl.mk lists no RTL sources" >&2; exit 2; }
paths=()
for source in $sources "benches/close_tb.sv"; do
    [ -f "$root/$source" ] || { echo "close: $source is missing" >&2; exit 2; }
    paths+=("$root/$source")
done

# Compile and run in the current folder
iverilog -g2012 -Wall -o close.vvp -s pelmdll_close_tb "${paths[@]}" > close_compile.log 2>&1 \
    || { cat close_compile.log >&2; echo "close: iverilog failed" >&2; exit 1; }
vvp -n close.vvp "+ratio=$ratio" "+line=$line_file" > close_run.log 2>&1 \
    || { cat close_run.log >&2; echo "close: vvp failed" >&2; exit 1; }

# Output changes
pins=$(grep -c '^pins' close_run.log || true)
whole=$(grep -c -E '^pins( [0-9]+){9}$' close_run.log || true)
[ "$pins" -gt 0 ] || { echo "close: no pins lines" >&2; exit 1; }
[ "$pins" = "$whole" ] || { echo "close: malformed pins lines in close_run.log" >&2; exit 1; }
grep '^pins' close_run.log

# Figures, each once. lock_ps and clk_en_ps are absent when they have not
# risen by the stop.
for figure in band_searched search_count close_ps pump_en_ps lock_ps clk_en_ps; do
    count=$(grep -c -E "^$figure = [0-9]+$" close_run.log || true)
    if [ "$count" = 0 ] && { [ "$figure" = lock_ps ] || [ "$figure" = clk_en_ps ]; }; then
        continue
    fi
    [ "$count" = 1 ] || { echo "close: $figure missing or repeated in close_run.log" >&2; exit 1; }
    grep -E "^$figure = " close_run.log
done

# CPU seconds of the compile and the run, from the children of this shell
times > close_cpu.times
awk 'NR == 2 {
    split($1, user_time, /[ms]/)
    split($2, system_time, /[ms]/)
    printf "cpu_s = %.3f\n", 60 * (user_time[1] + system_time[1]) + user_time[2] + system_time[2] }' close_cpu.times
