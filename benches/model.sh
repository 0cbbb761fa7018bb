#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model.sh    Block tables at one corner, then the loop model
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
supply=${SIGNOFF_VDD:?}
model=$root/build/bin/pelmodel
bench=model

ratio=18
bias_stop=240e-9
settled_window=40e-9
leakage_levels="0.30 0.35 0.40"

[ -x "$model" ] || { echo "model: $model is not built" >&2; exit 2; }
source "$root/benches/common.sh"
source "$root/benches/tables.sh"
cd "$dir"
spice_init
table_levels

# CPU of each stage, printed as it ends
stage_start=0
stage_cpu() {
    child_cpu
    awk -v name="$1" -v now="$cpu_now" -v start="$stage_start" \
        'BEGIN { printf "%s_cpu_s = %.1f\n", name, now - start }'
    stage_start=$cpu_now
}

# ==============================================================================
# Bias start-up
# ==============================================================================
# The bias block runs alone from a supply ramp with ref running, and pd falls
# at 3 ns. icp feeds a copy of the pump's input diode, the stack of ten
# 60-fin devices, so the output sits at its working voltage. iline feeds a
# copy of the line's 4-fin input diode. Both settled currents then stand in
# for the block in the other decks.

{
    table_head "bias start-up"
    echo "vsup vdd 0 pwl(0 0 1n {vdd})"
    echo "vdrive drive 0 pwl(0 0 1n {vdd})"
    echo "xbias vdd 0 ref pd icp iline vmid bias"
    echo "vicp icp icpload 0"
    echo "Nicp1 icpload icpload s1 0 nmos_lvt l=20n nfin=4 nf=15"
    for k in 2 3 4 5 6 7 8 9; do
        echo "Nicp$k s$((k - 1)) icpload s$k 0 nmos_lvt l=20n nfin=4 nf=15"
    done
    echo "Nicp10 s9 icpload 0 0 nmos_lvt l=20n nfin=4 nf=15"
    for k in 1 2 3 4 5 6 7 8 9; do echo "Cw_s$k s$k 0 {cwire}"; done
    echo "viline iline ilineload 0"
    echo "Niline ilineload ilineload 0 0 nmos_lvt l=20n nfin=4"
    echo "Cw_pd pd 0 {cwire}"
    echo "Cw_ref ref 0 {cwire}"
    echo "vpdin pdin 0 pwl(0 0 1n {vdd} 3n {vdd} 3.05n 0)"
    echo "xdpd drive 0 pdin pd driver"
    echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    echo "xdref drive 0 refin ref driver"
    echo ".save v(pd) i(vicp) i(viline)"
    echo ".tran 5p $bias_stop 0 5p uic"
    cat <<'EOF'
.control
run
set wr_vecnames
set wr_singlescale
wrdata bias.dat v(pd) i(vicp) i(viline)
.endc
.end
EOF
} > bias.sp

simulate bias bias.dat "the bias run"
reached_end bias.dat "$bias_stop" "the bias run"

# Settled values are the means of the last ten reference cycles, which must
# agree with the ten before within 0.1%. icp is then averaged over one
# reference cycle centred on each point, which removes the switched
# capacitor's ripple, and the start-up time runs from pd falling through
# half the supply to the last point of that mean outside 1% of the settled
# icp.
awk -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" -v window="$settled_window" \
    -v cycle=4e-9 '
    NR == 1 { next }
    { n++; t[n] = $1; pd[n] = $2; icp[n] = $3; iline[n] = $4
      if (n > 1) { q[n] = q[n - 1] + (icp[n] + icp[n - 1]) / 2 * (t[n] - t[n - 1])
                   r[n] = r[n - 1] + (iline[n] + iline[n - 1]) / 2 * (t[n] - t[n - 1]) }
      else { q[n] = 0; r[n] = 0 }
      if (n > 1 && !fall && pd[n - 1] >= half && pd[n] < half)
          fall = t[n - 1] + (pd[n - 1] - half) / (pd[n - 1] - pd[n]) * (t[n] - t[n - 1]) }
    function integral(x, array,    lo, hi, mid) {
        lo = 1; hi = n
        while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[mid] <= x) lo = mid; else hi = mid }
        return array[lo] + (array[hi] - array[lo]) * (x - t[lo]) / (t[hi] - t[lo]) }
    END {
        end = t[n]; late = end - window; early = late - window
        icp_final = (q[n] - integral(late, q)) / window
        icp_before = (integral(late, q) - integral(early, q)) / window
        iline_final = (r[n] - integral(late, r)) / window
        if (!(fall > 0)) { print "model: pd never fell in the bias run" > "/dev/stderr"; exit 1 }
        if (!(icp_final > 0) || !(iline_final > 0)) {
            print "model: the bias run gave no icp or iline" > "/dev/stderr"; exit 1 }
        drift = 100 * (icp_final - icp_before) / icp_final
        if (drift < 0) drift = -drift
        if (!(drift < 0.1)) { printf "model: icp still drifts %.3f%% at the end of the bias run\n", drift > "/dev/stderr"; exit 1 }
        settle = -1
        for (k = 1; k <= n; ++k) {
            if (t[k] < fall || t[k] - cycle / 2 < t[1] || t[k] + cycle / 2 > end) continue
            mean = (integral(t[k] + cycle / 2, q) - integral(t[k] - cycle / 2, q)) / cycle
            if (mean < 0.99 * icp_final || mean > 1.01 * icp_final) settle = t[k] }
        if (settle < 0 || settle > late - cycle) {
            print "model: icp does not settle within 1% in the bias run" > "/dev/stderr"; exit 1 }
        printf "bias_icp_ua = %.4f\nbias_iline_ua = %.4f\nbias_drift_pct = %.4f\nbias_start_ns = %.2f\n",
            icp_final * 1e6, iline_final * 1e6, drift, (settle - fall) * 1e9 }' bias.dat > bias.out
cat bias.out
icp=$(awk '$1 == "bias_icp_ua" { print $3 * 1e-6 }' bias.out)
iline=$(awk '$1 == "bias_iline_ua" { print $3 * 1e-6 }' bias.out)
bias_start=$(awk '$1 == "bias_start_ns" { print $3 * 1e-9 }' bias.out)
stage_cpu bias

# ==============================================================================
# Pump table
# ==============================================================================

table_pump "$icp"
awk '$1 == "0.350" { printf "pump_iup_ua = %.4f\npump_idn_ua = %.4f\npump_mid_mismatch_pct = %.3f\n",
        $2 * 1e6, $3 * 1e6, 200 * ($2 - $3) / ($2 + $3); found = 1 }
     END { if (!found) { print "model: the pump table has no row at 0.35 V" > "/dev/stderr"; exit 1 } }' pump.tab
stage_cpu pump

# ==============================================================================
# Leakage and capacitance on vctrl
# ==============================================================================

table_leakage "$icp" "$leakage_levels"
grep -v '_a = \|_f = ' leakage.out
leakage=$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)
cloop=$(awk '$1 == "cloop_f" { print $3 }' leakage.out)
stage_cpu leakage

# ==============================================================================
# Preset time constant
# ==============================================================================

table_preset
grep -v '^preset_tau_s ' preset.out
preset_tau=$(awk '$1 == "preset_tau_s" { print $3 }' preset.out)
stage_cpu preset

# ==============================================================================
# Line table
# ==============================================================================
# The model reads a band away from vdd/2 only where the loop runs in it, so
# the first pass takes every band at vdd/2 alone, where preset holds vctrl
# through the band search. That is the model's preset level, not the bias's
# vmid, which this bench does not measure. pelmodel bands then runs the
# controller's own search on that table, and only the searched bands get
# their rows from 0 V to vdd. A search on the merged table must give the
# same bands, because a searched band's own run moves its period at vdd/2 by
# up to 0.3%. A band that it gives besides gets its rows too, at most twice.

line_begin=$stage_start
model_common=(--pump pump.tab --vdd "$supply" --cloop "$cloop" --leakage "$leakage"
              --bias-start "$bias_start" --preset-tau "$preset_tau")

searched_bands() {
    "$model" bands --line "$1" "${model_common[@]}" > bands.out 2> bands.err \
        || { cat bands.err >&2; echo "model: pelmodel bands failed on $1" >&2; exit 1; }
    [ "$(grep -c '^band_searched_n' bands.out)" -eq 5 ] \
        || { echo "model: pelmodel bands printed no band for some ratio" >&2; exit 1; }
    awk '$1 ~ /^band_searched_n/ { print $3 }' bands.out | sort -n -u
}

table_search_line "$iline"
stage_cpu line_search

full_bands=$(searched_bands search.tab)
table_full_bands "$iline" $full_bands
for round in 1 2 3; do
    table_merge
    searched=$(searched_bands line.tab)
    extra=$(grep -vxF -f <(printf '%s\n' $full_bands) <<< "$searched" || true)
    [ -n "$extra" ] || break
    [ "$round" -lt 3 ] || { echo "model: the search still gives band $extra without its rows" >&2; exit 1; }
    echo "model: the search on the merged table gives band $extra besides $full_bands" >&2
    table_full_bands "$iline" $extra
    full_bands="$full_bands $extra"
done
grep '^band_searched_n' bands.out

# The model refuses a table whose period does not fall with vctrl or whose
# bands are out of order, so the bench stops on either.

# Transients of both passes, stopped ones included, from line.runs
awk 'NR > 1 { runs++; if ($5 == "stopped") stopped++; else span += $4; step = $3 }
     END { printf "line_runs = %d\nline_stopped_runs = %d\nline_span_ns = %.1f\nline_step_ps = %.3f\n",
               runs, stopped, span * 1e9, step * 1e12 }' line.runs
echo "line_full_bands = $(wc -w <<< "$full_bands")"
stage_cpu line_full
awk -v begin="$line_begin" -v now="$cpu_now" 'BEGIN { printf "line_cpu_s = %.1f\n", now - begin }'

# ==============================================================================
# Noise runs
# ==============================================================================
# Random jitter is an estimate from simulated sensitivities and device noise,
# because ngspice has no periodic noise analysis and its devices are silent
# in transient. At N = 18 the line runs in the band that the controller's
# search picks there, with vctrl at that band's lock point. One kick run gives the line's
# impulse sensitivity and the slopes of the timed gates, .noise at 24
# states of the kicked stage along one period gives its noise current, and
# .noise at DC gives the line's shared bias, the bias block's iline, the pump
# and each gate of the reference path and the buffer (noise.sh). pelmodel
# jitter then shapes each source by the injection and the loop and
# integrates it from 1 to 125 MHz.
#
# Rows random_jitter and random_jitter_stretch are judged at ss alone, so the
# noise runs are made at ss alone, and at tt and ff the bench prints no rj
# figure.

source "$root/benches/noise.sh"
noise_corner=ss
noise_ratio=18
noise_points=24
model_tables=(--line line.tab --pump pump.tab --vdd "$supply" --cloop "$cloop" --leakage "$leakage")

noise_estimate() {
    noise_band=$(awk -v name="band_searched_n$noise_ratio" '$1 == name { print $3 }' bands.out)
    [ -n "$noise_band" ] || { echo "model: no searched band at N = $noise_ratio" >&2; exit 1; }
    noise_vctrl=$("$model" gain --ratio "$noise_ratio" --band "$noise_band" "${model_tables[@]}" \
                      | awk '$1 == "vctrl_lock_v" { print $3 }')
    [ -n "$noise_vctrl" ] || { echo "model: band $noise_band has no lock point at N = $noise_ratio" >&2; exit 1; }
    echo "noise_band = $noise_band"
    echo "noise_vctrl_v = $noise_vctrl"

    # Kick run
    noise_period=$(awk -v n="$noise_ratio" 'BEGIN { printf "%.6e", 1 / (n * 250e6) }')
    noise_kick_run "$noise_band" "$noise_vctrl" "$iline" "$noise_period"
    echo "noise_ring_period_ps = $(awk -v p="$noise_ring" 'BEGIN { printf "%.3f", p * 1e12 }')"
    echo "noise_kick_step_ps = $(awk -v s="$noise_kick_step" 'BEGIN { printf "%.3f", s * 1e12 }')"
    echo "noise_kick_stops = $noise_kick_stops"
    stage_cpu noise_kick

    # .noise at DC states
    "$model" jitter-points --kicks kick.dat --kick-plan kick.plan --vdd "$supply" \
        --points "$noise_points" > stage.points
    echo "source point frequency root_density" > spectra.tab
    echo "source point current" > gates.tab
    noise_rows() {
        awk -v source="$1" -v point="$2" 'NR > 1 { print source, point, $1, $2 }' "$3" >> spectra.tab
    }
    while read -r point phase s2 s3 vbn vbp; do
        [ "$point" = point ] && continue
        noise_stage_deck "$point" "$noise_band" "$s2" "$s3" "$vbn" "$vbp"
        noise_run "stage$point"
        noise_rows 1 "$point" "stage$point.dat"
    done < stage.points
    noise_bias_deck bias_vctrl "$noise_vctrl" "$iline" vforce
    noise_run bias_vctrl
    noise_rows 2 0 bias_vctrl.dat
    noise_bias_deck bias_iline "$noise_vctrl" "$iline" Iiline
    noise_run bias_iline
    noise_rows 3 0 bias_iline.dat
    noise_iline_deck
    noise_run iline
    noise_rows 4 0 iline.dat
    noise_pump_deck "$noise_vctrl" "$icp"
    noise_run pump_noise
    noise_rows 5 0 pump_noise.dat
    noise_gate_decks
    for gate in 0 1 2 3; do
        noise_run "gate_ref$gate"
        noise_rows 6 "$gate" "gate_ref$gate.dat"
        echo "6 $gate $(noise_held "gate_ref$gate")" >> gates.tab
        noise_run "gate_buf$gate"
        noise_rows 7 "$gate" "gate_buf$gate.dat"
        echo "7 $gate $(noise_held "gate_buf$gate")" >> gates.tab
    done
    echo "iline_noise_ua = $(awk -v i="$(noise_held iline)" 'BEGIN { printf "%.4f", i * 1e6 }')"
    stage_cpu noise_dc

    # Estimate
    # A refused estimate, such as a kick pair outside its linearity bound,
    # leaves the random-jitter rows without a figure, which signoff fails,
    # while the loop's own figures below are still printed.
    if "$model" jitter --ratio "$noise_ratio" --band "$noise_band" "${model_tables[@]}" \
           --kicks kick.dat --kick-plan kick.plan --stage-points stage.points --spectra spectra.tab \
           --gates gates.tab --table phase_noise.tab > jitter.out; then
        cat jitter.out
        grep -q '^rj_ps = ' jitter.out || { echo "model: pelmodel printed no random jitter" >&2; exit 1; }
    else
        echo "model: pelmodel jitter failed, so the bench prints no random-jitter figure" >&2
    fi
    stage_cpu noise_model
}

if [ "$SIGNOFF_CORNER" = "$noise_corner" ]; then
    noise_estimate
else
    echo "model: no random-jitter estimate at $SIGNOFF_CORNER, because its rows are judged at $noise_corner alone"
fi

# ==============================================================================
# Loop model
# ==============================================================================

status=0
"$model" figures --line line.tab --pump pump.tab --vdd "$supply" --cloop "$cloop" \
    --leakage "$leakage" --bias-start "$bias_start" --preset-tau "$preset_tau" > figures.out 2> figures.err || status=$?
cat figures.err >&2
[ "$status" -le 1 ] || { echo "model: pelmodel exited with $status" >&2; exit "$status"; }

# The model's own CPU time and event count keep their values under names of
# their own, so that cpu_s is the whole bench's
sed -e 's/^cpu_s = /model_cpu_s = /' -e 's/^events = /model_events = /' figures.out
grep -q '^bw_min_mhz = ' figures.out || { echo "model: pelmodel printed no bandwidth" >&2; exit 1; }
stage_cpu figures

child_cpu
echo "cpu_s = $(awk -v c="$cpu_now" 'BEGIN { printf "%.0f", c }')"
