#!/usr/bin/env bash
# ==============================================================================
# flow.sh    OpenROAD flow of the controller and its routed figures
# ==============================================================================
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}

for tool in openroad yosys make klayout; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
[ -f "$FLOW_HOME/platforms/asap7/config.mk" ] || { echo "flow: no asap7 platform in FLOW_HOME" >&2; exit 2; }
for file in flow/config.mk flow/pelmdll_ctrl.sdc flow/post_cts.tcl flow/timing.tcl flow/routed.tcl; do
    [ -f "$root/$file" ] || { echo "flow: $file is missing" >&2; exit 2; }
done

bench=flow
source "$root/benches/common.sh"

export PELMDLL_ROOT=$root
export PELMDLL_SDC=$root/flow/pelmdll_ctrl.sdc
PELMDLL_RTL=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk rtl_sources)
[ -n "$PELMDLL_RTL" ] || { echo "flow: rtl/rtl.mk lists no sources" >&2; exit 2; }
export PELMDLL_RTL
work=$dir/orfs
results=$work/results/asap7/pelmdll_ctrl/base
logs=$work/logs/asap7/pelmdll_ctrl/base
rm -rf "$work"
mkdir -p "$work"
cd "$dir"

# ==============================================================================
# RTL to routed database
# ==============================================================================

# Every result, log and report goes below the run folder, never into FLOW_HOME.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; echo "flow: the flow stopped, see $dir/flow.log" >&2; exit 1; }
for file in 6_final.odb 6_final.gds 6_final.spef; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ==============================================================================
# Figures
# ==============================================================================

# Violations after the last pass of the detailed router
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || { echo "flow: $route_log is missing" >&2; exit 1; }
violations=$(awk '/Number of violations = / { value = $NF; sub(/\.$/, "", value) } END { print value }' "$route_log")
[[ "$violations" =~ ^[0-9]+$ ]] || { echo "flow: no violation count in $route_log" >&2; exit 1; }

# Slow corner for setup and fast for hold, each loaded alone
export FLOW_RESULTS=$results
for corner in SS FF; do
    TIMING_CORNER=$corner openroad -no_init -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
        || { tail -n 20 "timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

number='-?[0-9]+(\.[0-9]+)?'
figure() {
    local value
    value=$(grep -E "^$1 = $number$" "$2" | awk '{ print $3 }' || true)
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || { echo "flow: $1 missing or repeated in $2" >&2; exit 1; }
    echo "$1 = $value"
}
figure setup_slack_ns timing_SS.log
figure hold_slack_ns timing_FF.log
echo "route_violations = $violations"
figure core_area_um2 timing_FF.log
figure cells timing_FF.log

# CPU of the flow and its tools
child_cpu
echo "cpu_s = $cpu_now"
