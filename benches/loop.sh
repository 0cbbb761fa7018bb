#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh    Split run and whole close of the loop at one corner
# ------------------------------------------------------------------------------
set -euo pipefail

# split: the transistor loop started in lock at N = 18 and 10 with a phase
# step, the pump-off carry run, and the model's ratio changes and settling
# run from the controller's close. close: the whole transistor close at
# N = 18 from the controller's close, with the tile clock gated. wire2x: the
# split run's runs from lock without the step, with the doubled wire load.
mode=${1:-split}
case "$mode" in
    split) ratios="18 10" ;;
    close) ratios="18" ;;
    wire2x) ratios="18 10"; cwire=0.3f ;;
    *) echo "loop: mode $mode is not split, close or wire2x" >&2; exit 2 ;;
esac

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
supply=${SIGNOFF_VDD:?}
measure=$root/build/bin/pelmeas
model=$root/build/bin/pelmodel

source "$root/benches/loop/settings.sh"

# Runs from lock: each starts from the state saved at the end of its
# pump-off lead-in, with vctrl moved to the pump-on level (design notes,
# 2.103 and 2.104). The counter's release step, which dies by only 0.5 to
# 0.7 a cycle with the pump on, is gone before the run starts. The errors
# count from injection 0, the first reference edge of the run.
#
# Split run: injections 0 to 14. The reference edge of step_injection and all
# after it come step_ps late, so the own edge is early and the error
# negative, and the ten errors from there are the model comparison. A late
# step keeps to the window's late half, (width/2 + centre) T, 44 to 55 ps at
# N = 18 over the corners, where an early one would reach the opening at ss.
# The static phase error and the jitter are read over eight reference
# cycles: the four that end at injections 1 to 4, before the step, and the
# four that end at injections 11 to 14, once the error is back within 2 ps
# of its settled level (printed, and flagged when it is not). The larger
# step, outside the window, runs in the model only.
step_injection=5
step_cycles=10
step_ps=20
large_step_margin_ps=20
settled_before="1 4"
settled_after="11 14"
settled_tolerance_ps=2

# Run from lock with the doubled wire load: no step, injections 0 to 9, and
# the eight cycles that end at injections 2 to 9. pelmeas needs ten errors.
# Its lead-in has lead_injections injections and no step.
settled_wire="2 9"
lead_injections=3

# The errors over each span of settled cycles are printed with their spread,
# which is flagged over settled_spread_ps
settled_spread_ps=0.5

# Carry run: the lead-in of the split run, with the pump off, vctrl at the
# fitted lock point, and the reference stepped step_ps late at injection
# carry_injection. The errors of injections 1 to 3 settle the release step of
# up to 18 ps by c^2, under 0.03 ps, but other settling of up to 1.2 ps
# remains between the second and third (design notes, 2.88). The carry is
# the share of the step that the next injection keeps.
carry_injection=4

# Whole close: the run goes on for this many reference cycles past the lock
# time of the model's settling run, once and a half
close_extra_cycles=10

[ -x "$measure" ] || { echo "loop: $measure is not built" >&2; exit 2; }
[ -x "$model" ] || { echo "loop: $model is not built" >&2; exit 2; }
[ -f "$root/benches/close.sh" ] || { echo "loop: benches/close.sh is missing" >&2; exit 2; }
bench=loop
source "$root/benches/common.sh"
source "$root/benches/tables.sh"
cd "$dir"
spice_init

# Runs of the bench, one file each
for part in deck close lock carry model switch; do
    source "$root/benches/loop/$part.sh"
done

# ==============================================================================
# Bias at this corner
# ==============================================================================

source "$root/benches/loop/bias.sh"

# ==============================================================================
# Each ratio
# ==============================================================================
# Each ratio runs in a folder of its own, side by side with the other. Its
# figures carry the suffix _nN. The settling run's figures carry settle_ and
# the transistor run's lock and first error inlock_ in the split run.

# CPU of one stage into stages.txt: stage LABEL FUNCTION [ARGUMENTS]
stage() {
    local stage_label=$1 stage_begin
    shift
    child_cpu
    stage_begin=$cpu_now
    "$@"
    child_cpu
    awk -v label="$stage_label" -v begin="$stage_begin" -v now="$cpu_now" \
        'BEGIN { printf "cpu_%s_s = %.0f\n", label, now - begin }' >> stages.txt
}

one_ratio() {
    : > stages.txt
    stage controller_close controller_close
    stage band_line band_line
    stage starting_point starting_point "$vtable" preset=0
    stage free_run fit_line
    if [ "$mode" = split ]; then
        start_at_lock
        stage carry carry_run
        stage transistor_run split_run
        stage model_tables model_tables
        stage model model_runs
    elif [ "$mode" = wire2x ]; then
        start_at_lock
        stage lead_in lead_in "$lead_injections"
        stage transistor_run wire_run
    else
        start_at_lock
        stage carry carry_run
        table_leakage "$icp" "0.30 0.35 0.40"
        common=(--line line_fit.tab --pump pump.tab --vdd "$supply"
                --cloop "$(awk '$1 == "cloop_f" { print $3 }' leakage.out)"
                --leakage "$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)"
                --ratio "$ratio" --band "$band" --preset-tau "$preset_tau" --carry "$carry_bench")
        stage model settling_run
        stage transistor_run close_run
    fi
}

rm -rf n[0-9]* search
mkdir -p search
cp .spiceinit search/
child_cpu
vmid_begin=$cpu_now
( cd search && ratio=18 && vmid_line )
child_cpu
vmid_cpu=$(awk -v begin="$vmid_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

declare -A job
for ratio in $ratios; do
    mkdir -p "n$ratio"
    cp .spiceinit "n$ratio/"
    ( cd "n$ratio" && one_ratio ) &
    job[$ratio]=$!
done
for ratio in $ratios; do
    wait "${job[$ratio]}" || { echo "loop: the run at N = $ratio failed" >&2; exit 1; }
done

# ==============================================================================
# Ratio change
# ==============================================================================

if [ "$mode" = split ]; then
    ratio_changes
fi

# Figures of each ratio
echo "cpu_bias_run_s = $bias_cpu"
echo "cpu_vmid_line_s = $vmid_cpu"
for ratio in $ratios; do
    suffix=_n$ratio
    awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/fit.txt" "n$ratio/lead.txt" "n$ratio/stages.txt"
    if [ "$mode" = split ]; then
        awk -v s="$suffix" '$1 == "start_error_ps" || $1 == "lock_ns" || $1 == "locked" || $1 == "cycles" {
                $1 = "inlock_" $1 } { $1 = $1 s; print }' "n$ratio/figures.txt"
        awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/carry.txt" "n$ratio/model.txt" "n$ratio/window.txt"
    else
        awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/figures.txt"
    fi
    [ "$mode" = wire2x ] || awk -v s="$suffix" '$1 != "events" && $1 != "cpu_s" && $1 !~ /^error_ps_/ {
            $1 = "settle_" $1 s; print }' "n$ratio/settle.txt"
done

cd "n${ratios%% *}"
# Devices of the run, from ngspice's inventory of the flat circuit
awk '/^Circuit Inventory/ { listing = 1; next }
     listing && NF == 0 && count > 0 { listing = 0 }
     listing && /^[A-Za-z0-9_]+: [0-9]+$/ { split($0, part, ": "); count += part[2]
         if (part[1] ~ /^bsimcmg/) transistors += part[2] }
     END { if (!(transistors > 0)) { print "loop: no device inventory in loop.log" > "/dev/stderr"; exit 1 }
           printf "devices = %d\ntransistors = %d\n", count, transistors }' loop.log
cd ..

# Worst of the ratios: worst FILE NAME max|min [PRINTED]. A ratio that
# printed no such figure leaves the worst unprinted.
worst() {
    local file=$1 name=$2 pick=$3 printed=${4:-$2} ratio value all=""
    for ratio in $ratios; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "n$ratio/$file")
        if [ -z "$value" ]; then
            echo "loop: N = $ratio printed no $name" >&2
            return 0
        fi
        all="$all $value"
    done
    awk -v name="$printed" -v pick="$pick" -v all="$all" 'BEGIN {
        n = split(all, value, " "); best = value[1]
        for (k = 2; k <= n; ++k)
            if ((pick == "max" && value[k] > best) || (pick == "min" && value[k] < best)) best = value[k]
        printf "%s = %s\n", name, best }'
}

if [ "$mode" = split ] || [ "$mode" = wire2x ]; then
    # The rows of the transistors come from the run from lock
    worst figures.txt spe_ps max
    worst figures.txt dj_pp_ps max
fi
if [ "$mode" = split ]; then
    ratio_change_figures
    worst model.txt model_error_pct max
    worst model.txt model_gain_error_pct max
    awk '$1 == "power_mw" { print }' n18/figures.txt
fi

child_cpu
echo "cpu_s = ${cpu_now%.*}"
