#!/usr/bin/env bash
# ==============================================================================
# synth.sh    Generic Yosys synthesis and latch check
# ==============================================================================
# Usage: rtl/synth.sh WORK_DIR SOURCE...
set -euo pipefail

[ $# -ge 2 ] || { echo "synth: usage: synth.sh WORK_DIR SOURCE..." >&2; exit 2; }
work=$1
shift
command -v yosys > /dev/null || { echo "synth: yosys not found" >&2; exit 2; }
for source in "$@"; do
    [ -f "$source" ] || { echo "synth: $source is missing" >&2; exit 2; }
done
mkdir -p "$work"
log=$work/synth.log
stat=$work/synth_stat.txt
rm -f "$log" "$stat"

# Latch cells of every kind that synth can leave, coarse and fine
latches='t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*'

status=0
yosys -l "$log" -q -p "read_slang $* --top pelmdll_ctrl; synth -top pelmdll_ctrl;
    tee -q -o $stat stat; select -assert-none $latches; check -assert" > /dev/null 2>&1 || status=$?

[ -s "$stat" ] || { echo "synth: yosys stopped before the statistics, see $log" >&2; exit 1; }

# Per-type rows of stat read "COUNT TYPE"
awk '
    $2 ~ /^\$/ { cells_by_type[$2] += $1 }
    $2 == "cells" { cells = $1 }
    END {
        for (type in cells_by_type) {
            if (type ~ /^\$(_?DLATCH|dlatch|adlatch|dlatchsr|sr$|_SR_)/) latches += cells_by_type[type]
            if (type ~ /^\$_(S?DFF|DFFE|SDFF|ALDFF|DFFSR)/) flops += cells_by_type[type]
        }
        if (cells == "") exit 1
        printf "latches = %d\ncells = %d\nflops = %d\n", latches, cells, flops
    }' "$stat" || { echo "synth: no cell count in $stat" >&2; exit 1; }

if [ "$status" -ne 0 ]; then
    echo "synth: yosys failed (exit $status), see $log" >&2
    exit 1
fi
