#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# timing.sh    Controller's pin timelines on the transistor loop
# ------------------------------------------------------------------------------
set -euo pipefail

# codes: a ratio write from lock at N = 10 to N = 18, with ratio and band at
# the latest arrival that the flow's SDC allows. recover: a reference lost
# for outage_cycles periods in lock at N = 10 and returned, run to the
# relock, or to CYCLES reference periods past the outage's start when a
# second argument gives them (a short check of the deck).
mode=${1:-codes}
check_cycles=${2:-}
case "$mode" in
    codes|recover) ;;
    *) echo "timing: mode $mode is not codes or recover" >&2; exit 2 ;;
esac
[ -z "$check_cycles" ] || [[ $check_cycles =~ ^[0-9]+$ ]] \
    || { echo "timing: check cycles $check_cycles is not a whole number" >&2; exit 2; }

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
supply=${SIGNOFF_VDD:?}
measure=$root/build/bin/pelmeas
model=$root/build/bin/pelmodel

# ==============================================================================
# Settings
# ==============================================================================

# Those of the loop decks, and the split run's step, which the sourced parts
# read
source "$root/benches/loop/settings.sh"
step_ps=20

from_ratio=10
to_ratio=18

# The write's last bus edge falls on injection write_injection of the run
# from lock, so the new codes leave on the falling edge 1.5 periods later and
# load at the injection after it. The SDC gives ratio and band an output
# delay of 1000 ps on the falling edge of ref, so they may reach the analog
# top up to code_arrival after that edge, which the run takes. The run goes
# on for after_load_cycles periods at the new ratio.
write_injection=2
code_arrival_ps=1000
after_load_cycles=3

# The outage starts at the rising edge of injection outage_injection and
# misses outage_cycles rising edges. The whole run stops relock_cycles
# periods after the controller's lock flag of its Icarus run.
outage_injection=2
outage_cycles=20
relock_cycles=4

# Locked period at the higher ratio less the deterministic-jitter limit
short_period_ps=$(awk -v n="$to_ratio" 'BEGIN { printf "%.1f", 4000 / n - 8 }')

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "timing: $tool not found" >&2; exit 2; }
done
[ -x "$model" ] || { echo "timing: $model is not built" >&2; exit 2; }
[ -f "$root/benches/timing_tb.sv" ] || { echo "timing: benches/timing_tb.sv is missing" >&2; exit 2; }
bench=timing
source "$root/benches/common.sh"
source "$root/benches/tables.sh"
cd "$dir"
spice_init

for part in deck close lock; do
    source "$root/benches/loop/$part.sh"
done

child_cpu
setup_begin=$cpu_now
source "$root/benches/loop/bias.sh"

# ==============================================================================
# Searched bands and the start in lock
# ==============================================================================
# The bands come from the controller's own search on the line at vdd/2, as in
# the loop bench, and the run starts from the fitted lock point at N = 10.

rm -rf search n[0-9]* pins
mkdir -p search
cp .spiceinit search/
( cd search && ratio=$to_ratio && vmid_line )

mkdir -p "n$to_ratio"
( cd "n$to_ratio" && ratio=$to_ratio && controller_close && echo "$band" > band.txt )
to_band=$(cat "n$to_ratio/band.txt")

mkdir -p "n$from_ratio"
cp .spiceinit "n$from_ratio/"
cd "n$from_ratio"
ratio=$from_ratio
controller_close
from_band=$band
band_line
starting_point "$vtable" preset=0
fit_line
start_at_lock
child_cpu
setup_cpu=$(awk -v begin="$setup_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

# ==============================================================================
# Controller's pins
# ==============================================================================
# Icarus runs the controller with both codes stored, closes it at N = 10,
# and after its lock flag makes the write or the outage. The deck replays
# the close, then the write or outage moved by whole reference periods onto
# the chosen injection. Between the two only clk_en moves, as the check
# below requires. preset is held low until then, because the run starts at
# the lock point and not at vmid.

sources=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk rtl_sources)
paths=()
for source in $sources benches/timing_tb.sv; do
    [ -f "$root/$source" ] || { echo "timing: $source is missing" >&2; exit 2; }
    paths+=("$root/$source")
done
iverilog -g2012 -Wall -o timing.vvp -s pelmdll_timing_tb "${paths[@]}" > timing_compile.log 2>&1 \
    || { cat timing_compile.log >&2; echo "timing: iverilog failed" >&2; exit 1; }
if [ "$mode" = codes ]; then
    arguments=(+case=switch "+to=$to_ratio" "+to_band=$to_band")
    anchor=write
    anchor_injection=$write_injection
else
    arguments=(+case=outage "+outage=$outage_cycles")
    anchor=outage_start
    anchor_injection=$outage_injection
fi
vvp -n timing.vvp +from=$from_ratio "+from_band=$from_band" "${arguments[@]}" > timing_run.log 2>&1 \
    || { cat timing_run.log >&2; echo "timing: vvp failed" >&2; exit 1; }
cp close.txt close_icarus.txt

# Timeline in the form of close.txt: replayed pins, the close, the events
# with their deck times, and clk_en's changes. clk_en starts at its level
# in lock, as the gate of the runs from lock is open.
awk -v anchor="$anchor" -v k="$anchor_injection" -v t="$(awk -v t="$reference_period" 'BEGIN { print t * 1e12 }')" \
    -v arrival="$code_arrival_ps" -v launch="$(awk -v l="$launch" 'BEGIN { print l * 1e12 }')" -v deck="$deck_close" '
    function emit(time, text) { printf "pins %d %s\n", time, text }
    $1 == "close_ps" { closing = $3 }
    $1 == "event" && $2 == anchor { at = $3 }
    $1 == "event" { event[++events] = $2; event_time[events] = $3 }
    $1 == "pins" { ++count; time[count] = $2; line[count] = $0 }
    END {
        if (closing == "" || at == "" || count == 0) {
            print "timing: the Icarus run gave no close, " anchor " or pins" > "/dev/stderr"; exit 1 }
        shift = at - (closing + k * t)
        if (shift < 0 || shift % t != 0) {
            printf "timing: %s at %d ps cannot move onto injection %d\n", anchor, at, k > "/dev/stderr"; exit 1 }
        for (i = 1; i <= count; ++i) {
            split(line[i], field, " ")
            state = field[3] " " field[4] " " field[5] " " field[6] " " field[7] " " field[8] " " field[9]
            if (time[i] < at) {
                field[5] = 0
                state = field[3] " " field[4] " 0 " field[6] " " field[7] " " field[8] " " field[9]
                if (time[i] > closing + 2 * t) {
                    if (state != kept) {
                        printf "timing: a replayed pin moves at %d ps, between the close and the %s\n",
                            time[i], anchor > "/dev/stderr"; exit 1 }
                    enabled = field[10]
                    continue }
                emit(time[i], state " " field[10]); kept = state; codes = field[8] " " field[9]
                enabled = field[10]
                continue }
            moved = time[i] - shift
            if (field[8] " " field[9] != codes) {
                emit(moved, field[3] " " field[4] " " field[5] " " field[6] " " field[7] " " codes " " field[10])
                emit(moved + arrival - launch, state " " field[10])
                codes_at = moved + arrival - launch
                codes = field[8] " " field[9]
            } else
                emit(moved, state " " field[10])
            gate[++gates] = sprintf("%d %d", moved, field[10]) }
        printf "close_ps = %d\n", closing
        if (codes_at != "") printf "codes_ps = %d\n", codes_at
        for (i = 1; i <= events; ++i)
            if (event_time[i] >= at) printf "event %s %.6g\n", event[i], (event_time[i] - shift - closing) * 1e-12 + deck
        printf "gate %d %d\n", closing - 2 * t, enabled
        for (i = 1; i <= gates; ++i) printf "gate %s\n", gate[i] }' timing_run.log > timeline.txt \
    || { echo "timing: no timeline from the Icarus run" >&2; exit 1; }
close_ps=$(awk '$1 == "close_ps" { print $3 }' timeline.txt)
grep '^pins' timeline.txt > close.txt

# Deck time of an event of the timeline: event_time NAME
event_time() {
    awk -v name="$1" '$1 == "event" && $2 == name { print $3; found = 1; exit }
        END { if (!found) exit 1 }' timeline.txt \
        || { echo "timing: the timeline has no event $1" >&2; exit 1; }
}

# ==============================================================================
# Deck
# ==============================================================================

# clk_en as the controller drives it, each change a launch after its edge
clock_enable() {
    awk -v closing="$close_ps" -v deck="$deck_close" -v launch="$launch" '
        $1 == "gate" { t = ($2 - closing) * 1e-12 + deck + launch
            if (!started || t <= 0) { first = $3; last = $3; started = 1; next }
            if ($3 != last) { wave = wave sprintf(" %.6g %s %.6g %s", t, last ? "{vdd}" : 0, t + 50e-12, $3 ? "{vdd}" : 0); last = $3 } }
        END { printf "vclk_enin clk_enin 0 pwl(0 %s%s)\n", first ? "{vdd}" : 0, wave
              print "xdclk_en drive 0 clk_enin clk_en driver" }' timeline.txt
}

# The reference, held low through the outage, switched while it is low
reference() {
    if [ "$mode" = recover ]; then
        awk -v start="$(event_time outage_start)" -v end="$(event_time outage_end)" 'BEGIN {
            printf "vrefa refa 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)\n"
            printf "brefin refin 0 v = (time > %.6g && time < %.6g) ? 0 : v(refa)\n", start - 1e-9, end - 1e-9 }'
    else
        echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    fi
    echo "xdref drive 0 refin ref driver"
}

probes="ref tc clk_out hit rst preset inj pump_en clk_en r0 r1 r2 band0 band1 band2 band3
xtop.clk xtop.ld xtop.win xtop.vctrl xtop.xcnt.rl0 xtop.xcnt.rl1 xtop.xcnt.rl2
xtop.xline.b0 xtop.xline.b1 xtop.xline.b2 xtop.xline.b3"

timing_deck() {
    local step=$1 probe
    echo "* controller timing at $SIGNOFF_CORNER, $mode, N = $ratio, band $band"
    top
    supplies 0
    timeline_pins
    clock_enable
    reference
    echo ".include start.inc"
    echo ".save $(for probe in $probes; do printf 'v(%s) ' "$probe"; done)"
    echo ".tran 1p $run_stop 0 $step"
    cat <<EOF
.control
run
set wr_vecnames
set wr_singlescale
wrdata timing.dat $(for probe in $probes; do printf 'v(%s) ' "$probe"; done)
.endc
.end
EOF
}

# ==============================================================================
# Run
# ==============================================================================

if [ "$mode" = codes ]; then
    run_stop=$(awk -v d="$deck_close" -v t="$reference_period" -v k="$write_injection" -v extra="$after_load_cycles" \
        'BEGIN { printf "%.6g", d + (k + 2 + extra) * t + 0.5e-9 }')
elif [ -n "$check_cycles" ]; then
    run_stop=$(awk -v start="$(event_time outage_start)" -v t="$reference_period" -v n="$check_cycles" \
        'BEGIN { printf "%.6g", start + n * t }')
else
    run_stop=$(awk -v lock="$(event_time lock)" -v t="$reference_period" -v n="$relock_cycles" \
        'BEGIN { printf "%.6g", lock + n * t }')
fi

child_cpu
run_begin=$cpu_now
spice_steps timing_deck timing "$run_stop" "the $mode run"
child_cpu
run_cpu=$(awk -v begin="$run_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

# ==============================================================================
# Figures
# ==============================================================================

# Crossings of half the supply in timing.dat: NAME TIME DIRECTION, in time order
awk -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
    NR == 1 { for (k = 2; k <= NF; ++k) { name[k] = $k; sub(/^v\(/, "", name[k]); sub(/\)$/, "", name[k]) }; next }
    NR > 2 { for (k = 2; k <= NF; ++k) if (name[k] != "xtop.vctrl" && (last[k] - half) * ($k - half) < 0)
        printf "%s %.6e %s\n", name[k], time + (half - last[k]) / ($k - last[k]) * ($1 - time), ($k > half) ? "rise" : "fall" }
    NR > 1 { time = $1; for (k = 2; k <= NF; ++k) last[k] = $k }' timing.dat | sort -g -k2 > crossings.txt
[ -s crossings.txt ] || { echo "timing: no crossing in timing.dat" >&2; exit 1; }

{
    echo "band_from = $from_band"
    echo "band_to = $to_band"
    echo "setup_cpu_s = $setup_cpu"
    echo "run_cpu_s = $run_cpu"
    echo "run_ns = $(awk -v s="$run_stop" 'BEGIN { printf "%.2f", s * 1e9 }')"
    cat timing.step

    # tc's fall after each rising reference edge at the controller's pin,
    # in lock before the write or outage. A fall more than half a period
    # after the edge belongs to no injection, as after the counter's release.
    awk -v until="$(event_time "$anchor")" -v t="$reference_period" '
        $1 == "ref" && $3 == "rise" { edge = $2; waiting = 1 }
        $1 == "tc" && $3 == "fall" && waiting && $2 < until && $2 - edge < t / 2 { lag = ($2 - edge) * 1e12; waiting = 0
            if (count == 0 || lag < low) low = lag; if (count == 0 || lag > high) high = lag; ++count }
        $1 == "tc" && $3 == "fall" { waiting = 0 }
        $1 == "ref" && $3 == "rise" && $2 < until { edge_in = $2; passing = 1 }
        $1 == "xtop.clk" && $3 == "rise" && passing { delay = ($2 - edge_in) * 1e12; passing = 0
            if (delay < 100 && (mux == "" || delay > mux)) mux = delay }
        END { if (count < 2 || mux == "") { print "timing: fewer than two tc falls or no injected edge after a reference edge" > "/dev/stderr"; exit 1 }
              printf "tc_fall_lag_min_ps = %.1f\ntc_fall_lag_max_ps = %.1f\ntc_falls = %d\n", low, high, count
              printf "injected_edge_delay_ps = %.1f\n", mux }' crossings.txt

    # The same lag at every reference edge from the write or outage on, where
    # the ring may take a clipped edge
    awk -v from="$(event_time "$anchor")" -v t="$reference_period" '
        $1 == "ref" && $3 == "rise" && $2 > from { edge = $2; waiting = 1 }
        $1 == "tc" && $3 == "fall" && waiting && $2 - edge < t / 2 { printf "tc_fall_lag_at_%.0fns_ps = %.1f\n", edge * 1e9, ($2 - edge) * 1e12 }
        $1 == "tc" && $3 == "fall" { waiting = 0 }' crossings.txt
} > figures.txt

if [ "$mode" = codes ]; then
    # Code pins, the ld pulse that follows, and each latch that changes
    awk -v codes="$(awk -v c="$close_ps" -v d="$deck_close" -v l="$launch" '$1 == "codes_ps" {
            printf "%.6g", ($3 - c) * 1e-12 + d + l }' timeline.txt)" -v limit="$short_period_ps" -v t="$reference_period" '
        $2 < codes - 1e-12 { if ($1 == "ref" && $3 == "rise") ref_rise = $2
                             if ($1 == "xtop.clk" && $3 == "rise") clk_last = $2; next }
        $1 ~ /^(r[012]|band[0-3])$/ { pin_time = $2; ++pins; next }
        $1 == "ref" && $3 == "rise" { ref_rise = $2 }
        $1 == "xtop.ld" && $3 == "rise" && ld_rise == "" { ld_rise = $2; ld_ref = ref_rise; next }
        $1 == "xtop.ld" && $3 == "fall" && ld_rise != "" && ld_fall == "" { ld_fall = $2; next }
        $1 == "xtop.ld" && $3 == "rise" && next_ld == "" { next_ld = $2; next }
        $1 ~ /^xtop\.(xcnt\.rl|xline\.b)[0-9]$/ { ++latches
            if (ld_rise == "" || (next_ld != "" && $2 > next_ld)) outside++
            if (latches == 1 || $2 < first) first = $2; if (latches == 1 || $2 > last) last = $2; next }
        $1 == "xtop.clk" && $3 == "rise" { if (clk_last != "") { p = ($2 - clk_last) * 1e12; if (mux == "" || p < mux) mux = p
                if (ld_ref != "" && $2 < ld_ref + t && (load_mux == "" || p < load_mux)) load_mux = p }; clk_last = $2 }
        END {
            if (pins == 0 || ld_rise == "" || ld_fall == "" || latches == 0) {
                print "timing: no code change, ld pulse or latch change after the codes" > "/dev/stderr"; exit 1 }
            printf "code_pins_changed = %d\nlatches_changed = %d\n", pins, latches
            printf "codes_before_ref_ps = %.1f\n", (ld_ref - pin_time) * 1e12
            printf "codes_to_ld_ps = %.1f\nld_after_ref_ps = %.1f\nld_width_ps = %.1f\n",
                (ld_rise - pin_time) * 1e12, (ld_rise - ld_ref) * 1e12, (ld_fall - ld_rise) * 1e12
            printf "latch_first_after_ld_ps = %.1f\nlatch_spread_ps = %.1f\n", (first - ld_rise) * 1e12, (last - first) * 1e12
            printf "same_load = %d\n", (outside == 0 && first > ld_rise) ? 1 : 0
            printf "mux_shortest_ps = %.1f\nload_cycle_mux_shortest_ps = %.1f\n", mux, load_mux }' \
        crossings.txt >> figures.txt || exit 1

    # clk_out from the write on: its shortest period and whether the gate
    # passed any edge after the codes
    awk -v write="$(event_time write)" -v limit="$short_period_ps" -v mux="$(awk '$1 == "mux_shortest_ps" { print $3 }' figures.txt)" '
        $1 == "clk_out" && $3 == "rise" && $2 > write { if (last != "") { p = ($2 - last) * 1e12; if (out == "" || p < out) out = p }
            last = $2; ++edges }
        END {
            printf "clk_out_edges_after_write = %d\n", edges
            if (out != "") printf "clk_out_shortest_ps = %.1f\n", out
            printf "short_period_limit_ps = %.1f\n", limit
            printf "no_short_period = %d\n", (mux >= limit && (out == "" || out >= limit)) ? 1 : 0 }' \
        crossings.txt >> figures.txt
else
    # Order of the analog pins from the outage on: each first change, in time
    awk -v start="$(event_time outage_start)" '
        $2 >= start - 1e-9 && $1 ~ /^(preset|rst|inj|pump_en|clk_en|r[012]|band[0-3])$/ && !(($1 " " $3) in seen) {
            seen[$1 " " $3] = 1; printf "order %s %s %.3f\n", $1, $3, ($2 - start) * 1e9 }' crossings.txt > order.txt
    cat order.txt
    awk '{ printf "%s_%s_ns = %s\n", $2, $3, $4 }' order.txt >> figures.txt
    if [ -n "$check_cycles" ]; then
        echo "complete = 0" >> figures.txt
    else
        # Relock: hit, half a period after each of the last eight reference
        # edges, must be high at all of them
        awk -v stop="$run_stop" -v t="$reference_period" -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
            NR == 1 { for (k = 2; k <= NF; ++k) { if ($k == "v(ref)") r = k; if ($k == "v(hit)") h = k }; next }
            NR > 2 && last < half && $r >= half && $1 > stop - 8 * t - t / 4 { due[++edges] = $1 + t / 2 }
            NR > 1 { last = $r; while (taken < edges && $1 >= due[taken + 1]) { ++taken; if ($h >= half) ++hits } }
            END { if (!r || !h) { print "timing: no ref or hit in timing.dat" > "/dev/stderr"; exit 1 }
                  printf "relock_edges = %d\nrelock_hits = %d\n", taken, hits }' timing.dat >> figures.txt || exit 1
        echo "complete = 1" >> figures.txt
    fi
fi

cat figures.txt
child_cpu
echo "cpu_s = ${cpu_now%.*}"
