#!/usr/bin/env bash
# ==============================================================================
# gap_phase.sh    Gap detector's sampling margin on the routed controller
# ==============================================================================
set -euo pipefail

[ $# = 2 ] || { echo "usage: gap_phase.sh FLOW_RUN TCPHASE_RUNS" >&2; exit 2; }
flow_run=$(realpath "$1")
tcphase_runs=$(realpath "$2")
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

command -v openroad > /dev/null || { echo "gap_phase: openroad not found" >&2; exit 2; }
: "${FLOW_HOME:?gap_phase: FLOW_HOME is not set}"
export FLOW_RESULTS=$flow_run/orfs/results/asap7/pelmdll_ctrl/base
[ -s "$FLOW_RESULTS/6_final.odb" ] || { echo "gap_phase: no routed database in $flow_run" >&2; exit 2; }

# One figure of a tcphase run's log: tcphase_figure LOG NAME
tcphase_figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || { echo "gap_phase: $2 missing or repeated in $1" >&2; exit 1; }
    awk -v v="$value" 'BEGIN { if (v + 0 <= 0) exit 1; printf "%.1f", v }' \
        || { echo "gap_phase: $2 = $value in $1 is not a positive time" >&2; exit 1; }
}

# Each Liberty corner takes tc from the transistors at the matching corner.
# The lag at vdd is the fastest line, and the interpolated one the locked
# period at N = 18. Neither counts the path from the reference pin to the
# mux, which adds to the margin.
mkdir -p build/gap_phase
for pair in SS:ss TT:tt FF:ff; do
    corner=${pair%%:*}
    analog=${pair##*:}
    log=$tcphase_runs/tcphase-$analog/spec/tcphase/$analog/run.log
    [ -s "$log" ] || { echo "gap_phase: no tcphase run at $analog ($log)" >&2; exit 1; }
    lead=$(tcphase_figure "$log" lead_vdd_ps)
    for level in vdd locked; do
        lag=$(tcphase_figure "$log" "lag_${level}_ps")
        report=build/gap_phase/${corner}_$level.log
        TIMING_CORNER=$corner TC_LAG_PS=$lag TC_LEAD_PS=$lead \
            openroad -no_init -exit "$root/flow/gap_phase.tcl" > "$report" 2>&1 \
            || { tail -n 20 "$report" >&2; echo "gap_phase: timing at $corner failed" >&2; exit 1; }
        margin=$(awk '$1 == "gap_sample_margin_ps" && $2 == "=" { print $3 }' "$report")
        [ -n "$margin" ] || { echo "gap_phase: no margin in $report" >&2; exit 1; }
        echo "gap_lag_${analog}_${level}_ps = $lag"
        echo "gap_margin_${analog}_${level}_ps = $margin"
    done
done
