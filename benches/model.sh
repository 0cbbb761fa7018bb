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
bias_stop=300e-9
settled_window=40e-9
leakage_levels="0.30 0.35 0.40"

[ -x "$model" ] || { echo "model: $model is not built" >&2; exit 2; }
source "$root/benches/common.sh"
cd "$dir"
spice_init

# vctrl levels of both tables, 0 to vdd in 50 mV steps with vdd itself last
levels=$(awk -v vdd="$supply" 'BEGIN {
    for (k = 0; k * 0.05 < vdd - 1e-6; ++k) printf "%.3f ", k * 0.05
    printf "%.4f\n", vdd }')

deck_head() {
    echo "* $1 at $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param cwire=0.15f"
    echo ".options method=trap"
    drivers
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
    deck_head "bias start-up"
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

# ==============================================================================
# Line table
# ==============================================================================
# One transient a band. The ring runs free with inj low, the supply ramps
# and the ring starts by itself with vctrl at vdd, and a source then steps
# vctrl down through every level in 20 ps. ld is held high, so the band
# latches follow their pins. The ring carries the loads that time its
# nodes: the counter on tap, counting at N = 18 as in the loop, and the
# buffer with the spine on clk. The PFD and the controller's hit input are
# left out, because fb, refpd and hit are driven by gates whose inputs alone
# load the ring. iline is a source at the bias run's settled value, into the
# line's own input diode, as the bias's cascoded output would drive it.
#
# Each level lasts 2.1 periods of an estimate plus 50 ps. Its period is the
# mean of the whole periods between like crossings of half the supply, both
# rising and falling, that start 0.4 estimated periods plus 50 ps after the
# step and end inside the level. The estimate of band 0 is deliberately long,
# and each later band takes the periods of the band below, which is slower.
# A level with fewer than three crossings is run again with every level 1.6
# times longer, at most twice, and one that then shows no crossing at all
# counts as a stopped ring (period 0).
#
# The largest step is a fiftieth of the band's shortest estimated period,
# but never over 4 ps: at 8 ps and more every run stopped on a time step too
# small in the supply ramp or the first cycles. A run that still stops is run
# again with the step cut by a third, at most twice.

line_deck() {
    local band=$1 stop=$2 step=$3 source=$4
    {
        deck_head "line of band $band"
        echo "vsup vdd 0 pwl(0 0 0.2n {vdd})"
        echo "vdrive drive 0 pwl(0 0 0.2n {vdd})"
        band_pins "$band"
        ratio_pins "$ratio"
        pin ld 1
        pin inj 0
        pin ref 0
        pin rst 0
        echo "Iiline vdd iline pwl(0 0 0.2n $iline)"
        echo "vforce vctrl 0 pwl($source)"
        cat <<'EOF'
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit tap line
xcnt vdd 0 tap r0 r1 r2 rst win ldc tc counter
xbuf vdd 0 clk spine buffer
Cspine spine 0 {100f*cscale}
Cw_iline iline 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_refpd refpd 0 {cwire}
Cw_hit hit 0 {cwire}
Cw_win win 0 {cwire}
Cw_ldc ldc 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_tc tc 0 {cwire}
.save v(clk)
EOF
        echo ".tran 1p $stop 0 $step uic"
        cat <<'EOF'
.control
run
set wr_vecnames
set wr_singlescale
wrdata clk.dat v(clk)
.endc
.end
EOF
    } > "line$band.sp"
}

# Schedule of one band from its estimates (level estimate, ascending) into
# line.plan (level from end), the vctrl source into line.pwl, and the stop
# time and step into line.run: plan_band SCALE
plan_band() {
    awk -v scale="$1" '
        { n++; level[n] = $1; estimate[n] = $2; if (n == 1 || $2 < shortest) shortest = $2 }
        END {
            t = 0.6e-9; source = sprintf("0 0 0.2n %s", level[n])
            for (k = n; k >= 1; --k) {
                if (k < n) { source = source sprintf(" %.6g %s", t, level[k + 1])
                             source = source sprintf(" %.6g %s", t + 20e-12, level[k]) }
                from = t + 50e-12 + 0.4 * scale * estimate[k]
                end = t + 50e-12 + 2.1 * scale * estimate[k]
                printf "%s %.6g %.6g\n", level[k], from, end > "line.plan"
                t = end }
            step = shortest / 50
            if (step > 4e-12) step = 4e-12
            print source > "line.pwl"
            printf "%.6g %.4g\n", t, step > "line.run" }' line.estimate
}

# Periods of the levels from clk.dat and line.plan into line.band (level
# period crossings)
measure_band() {
    awk -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
        FNR == NR { n++; level[n] = $1; from[n] = $2; end[n] = $3; next }
        FNR == 1 { next }
        { if (FNR > 2 && (last < half) != ($2 < half)) {
              edge[++count] = tlast + (half - last) / ($2 - last) * ($1 - tlast)
              rising[count] = $2 >= half }
          tlast = $1; last = $2 }
        END {
            for (k = n; k >= 1; --k) {
                inside = 0; span = 0; periods = 0
                for (direction = 0; direction <= 1; ++direction) {
                    first = 0; seen = 0
                    for (e = 1; e <= count; ++e)
                        if (rising[e] == direction && edge[e] >= from[k] && edge[e] <= end[k]) {
                            if (!seen) first = edge[e]
                            final = edge[e]; ++seen }
                    inside += seen
                    if (seen > 1) { span += final - first; periods += seen - 1 } }
                printf "%s %.6e %d\n", level[k], (periods > 0 ? span / periods : 0), inside } }' \
        line.plan clk.dat > line.band
}

# Runs band B at SCALE, with the step cut by a third after each stop, at
# most twice: run_band B SCALE. A cut step stays cut for the later bands,
# because at ff every band stopped at 4 ps and ran at 2.7 ps.
step_cap=4e-12
run_band() {
    local band=$1 stop step tries
    plan_band "$2"
    read -r stop step < line.run
    step=$(awk -v s="$step" -v cap="$step_cap" 'BEGIN { print (s < cap ? s : cap) }')
    for tries in 1 2 3; do
        line_deck "$band" "$stop" "$step" "$(cat line.pwl)"
        rm -f clk.dat
        if ngspice -b "line$band.sp" > "line$band.log" 2>&1 && [ -s clk.dat ] \
            && awk -v stop="$stop" 'END { exit !($1 >= 0.999 * stop) }' clk.dat; then
            return 0
        fi
        echo "model: band $band stopped at $(tail -n 1 clk.dat 2>/dev/null | awk '{ print $1 }') s with a largest step of $step s" >&2
        step=$(awk -v s="$step" 'BEGIN { printf "%.4g", s * 2 / 3 }')
        step_cap=$step
    done
    echo "model: band $band did not run to its end, see line$band.log" >&2
    exit 1
}

# Generic first estimate: about 1.5 times the slowest band at the typical
# corner, a plateau below 0.2 V and k_line 1.3 /V above
for level in $levels; do
    awk -v v="$level" 'BEGIN { x = v > 0.2 ? v - 0.2 : 0; printf "%s %.4g\n", v, 1.5e-9 * exp(-1.3 * x) }'
done > line.generic

echo "# line table at $SIGNOFF_CORNER: band, vctrl (V), period (s, 0 where the ring stops)" > line.tab
echo "band vctrl period" >> line.tab
cp line.generic line.estimate
for band in $(seq 0 15); do
    scale=1
    for attempt in 1 2 3; do
        run_band "$band" "$scale"
        measure_band
        [ "$(awk '$3 < 3' line.band | wc -l)" -eq 0 ] && break
        scale=$(awk -v s="$scale" 'BEGIN { print s * 1.6 }')
    done
    if awk '$3 > 0 && $3 < 3' line.band | grep -q .; then
        echo "model: band $band shows fewer than three crossings at some level after three runs, see line$band.log" >&2
        exit 1
    fi
    sort -g -k1,1 line.band | awk -v band="$band" '{ printf "%d %s %s\n", band, $1, $2 }' >> line.tab

    # The next band starts from these periods, or from the generic estimate
    # where this band stopped
    sort -g -k1,1 line.band | paste -d ' ' - line.generic |
        awk '{ print $1, ($2 > 0 ? $2 : $5) }' > line.estimate
    rm -f clk.dat
done

# ---- Table checks ------------------------------------------------------------
# Reported, not enforced: the period must fall as vctrl rises, and each band
# must be faster than the band below at every level where both run.
awk 'NR <= 2 { next }
     { band = $1; level = $2; period = $3
       if (band == lastband && period > 0 && lastperiod > 0 && period >= lastperiod) ++slope
       if (band > 0 && period > 0 && (band - 1, level) in table && table[band - 1, level] > 0 \
           && period >= table[band - 1, level]) ++order
       if (period == 0) ++stopped
       table[band, level] = period; lastband = band; lastperiod = period }
     END { printf "line_slope_faults = %d\nline_order_faults = %d\nline_stopped_points = %d\n",
               slope, order, stopped }' line.tab

# ==============================================================================
# Pump table
# ==============================================================================
# DC sweeps of the pump with one side steered to vctrl at a time, as in the
# pump bench, from 0 V to vdd. icp is a source at the bias run's settled
# value. The switches are held by drivers from static levels.

{
    deck_head "pump table"
    echo ".param up_on=1 dn_on=0"
    echo "vsup vdd 0 {vdd}"
    echo "vdrive drive 0 {vdd}"
    echo "vmid vmid 0 {vdd/2}"
    echo "Iicp 0 icp $icp"
    echo "vctl vctrl 0 0"
    cat <<'EOF'
vsup_up sup 0 {vdd*up_on}
vsup_upb supb 0 {vdd*(1-up_on)}
vsup_dn sdn 0 {vdd*dn_on}
vsup_dnb sdnb 0 {vdd*(1-dn_on)}
xdup drive 0 sup up driver
xdupb drive 0 supb upb driver
xddn drive 0 sdn dn driver
xddnb drive 0 sdnb dnb driver
xpump vdd 0 up upb dn dnb icp vmid vctrl pump
Cw_icp icp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
.nodeset v(icp)=0.28 v(xpump.vbp)={vdd-0.30} v(xpump.vgp)={vdd-0.30}
+ v(xpump.xup)={vdd-0.08} v(xpump.xmp)={vdd-0.08} v(xpump.gup)={vdd-0.25}
+ v(xpump.gmp)={vdd-0.25} v(xpump.sup)={vdd-0.45} v(xpump.xdn)=0.09
+ v(xpump.xmn)=0.09 v(xpump.gdn)=0.29 v(xpump.gmn)=0.29 v(xpump.sdn)=0.45
EOF
    cat <<EOF
.control
set wr_vecnames
set wr_singlescale
dc vctl 0 $supply 0.005
let iup = i(vctl)
wrdata pump_up.dat iup
alterparam up_on=0
alterparam dn_on=1
reset
dc vctl 0 $supply 0.005
let idn = -i(vctl)
wrdata pump_dn.dat idn
.endc
.end
EOF
} > pump.sp

simulate pump pump_dn.dat "the pump sweeps"
[ -s pump_up.dat ] || { echo "model: the pump's up sweep wrote no data, see pump.log" >&2; exit 1; }

# Rows at the table's levels. A side that pushes the wrong way near its
# rail is its off partner's leakage, and is kept as the model's zero.
echo "# pump table at $SIGNOFF_CORNER: vctrl (V), iup and idn (A, magnitudes)" > pump.tab
echo "vctrl iup idn" >> pump.tab
for level in $levels; do
    up=$(awk -v v="$level" 'NR > 1 && $1 > v - 1e-4 && $1 < v + 1e-4 { print $2; exit }' pump_up.dat)
    down=$(awk -v v="$level" 'NR > 1 && $1 > v - 1e-4 && $1 < v + 1e-4 { print $2; exit }' pump_dn.dat)
    [ -n "$up" ] && [ -n "$down" ] || { echo "model: the pump sweep has no point at $level V" >&2; exit 1; }
    awk -v v="$level" -v up="$up" -v down="$down" 'BEGIN {
        printf "%s %.6e %.6e\n", v, (up > 0 ? up : 0), (down > 0 ? down : 0) }' >> pump.tab
done
awk '$1 == "0.350" { printf "pump_iup_ua = %.4f\npump_idn_ua = %.4f\npump_mid_mismatch_pct = %.3f\n",
        $2 * 1e6, $3 * 1e6, 200 * ($2 - $3) / ($2 + $3); found = 1 }
     END { if (!found) { print "model: the pump table has no row at 0.35 V" > "/dev/stderr"; exit 1 } }' pump.tab

# ==============================================================================
# Leakage and capacitance on vctrl
# ==============================================================================
# Everything that touches vctrl in the loop but the line: the pump with its
# bias, the PFD holding up and down off with pump_en low, and the loop
# capacitor with preset low. A source holds vctrl at each level, and the
# current that it must supply is the leakage, positive when it would
# discharge vctrl. vcap carries the loop capacitor's share, whose AC current
# at 1 MHz gives its capacitance. The line's only part on vctrl is the gate
# of its 16-fin converter device, which changed the leakage by at most
# 0.17 pA at tt and ss in runs with the whole line at DC, while at ff
# ngspice finds no DC operating point of the whole line (its ring) at all.

{
    deck_head "leakage on vctrl"
    echo "vsup vdd 0 {vdd}"
    echo "vdrive drive 0 {vdd}"
    echo "vmid vmid 0 {vdd/2}"
    echo "Iicp 0 icp $icp"
    echo "vforce vctrl 0 dc 0.35 ac 1"
    echo "vcap vctrl capin 0"
    for name in refpd fb en preset; do pin "$name" 0; done
    cat <<'EOF'
xpfd vdd 0 refpd fb en up upb dn dnb pfd
xpump vdd 0 up upb dn dnb icp vmid vctrl pump
xcap vdd 0 capin vmid preset loopcap
Cw_icp icp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
.nodeset v(icp)=0.28 v(xpump.vbp)={vdd-0.30} v(xpump.vgp)={vdd-0.30}
+ v(xpump.xup)={vdd-0.08} v(xpump.xmp)={vdd-0.08} v(xpump.gup)={vdd-0.25}
+ v(xpump.gmp)={vdd-0.25} v(xpump.sup)={vdd-0.45} v(xpump.xdn)=0.09
+ v(xpump.xmn)=0.09 v(xpump.gdn)=0.29 v(xpump.gmn)=0.29 v(xpump.sdn)=0.45
EOF
    echo ".control"
    for level in $leakage_levels; do
        echo "alter vforce dc = $level"
        echo "op"
        echo "let total = -i(vforce)"
        echo "echo leakage_row $level \$&total"
    done
    cat <<'EOF'
alter vforce dc = 0.35
ac lin 1 1e6 1e6
let ctotal = -imag(i(vforce))/(2*pi*1e6)
let cloop = imag(i(vcap))/(2*pi*1e6)
echo capacitance_row $&ctotal $&cloop
.endc
.end
EOF
} > leakage.sp

ngspice -b leakage.sp > leakage.log 2>&1 || { echo "model: ngspice failed on the leakage deck, see leakage.log" >&2; exit 1; }
rows=$(grep -c '^leakage_row' leakage.log || true)
[ "$rows" -eq 3 ] && grep -q '^capacitance_row' leakage.log \
    || { echo "model: the leakage deck printed $rows of 3 levels or no capacitance, see leakage.log" >&2; exit 1; }

# Largest magnitude over the levels, with its sign
awk '$1 == "leakage_row" { printf "vctrl_leakage_na_%s = %.4f\n", $2, $3 * 1e9
         if (!seen || ($3 < 0 ? -$3 : $3) > (worst < 0 ? -worst : worst)) worst = $3; seen = 1 }
     $1 == "capacitance_row" { ctotal = $2; cloop = $3 }
     END { printf "vctrl_leakage_na = %.4f\nvctrl_leakage_a = %.6e\n", worst * 1e9, worst
           printf "cloop_pf = %.5f\nvctrl_cap_pf = %.5f\ncloop_f = %.6e\n", cloop * 1e12, ctotal * 1e12, cloop }' \
    leakage.log > leakage.out
grep -v '_a = \|_f = ' leakage.out
leakage=$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)
cloop=$(awk '$1 == "cloop_f" { print $3 }' leakage.out)
awk -v c="$cloop" 'BEGIN { exit !(c > 0) }' || { echo "model: no loop capacitance from the AC run" >&2; exit 1; }

# ==============================================================================
# Loop model
# ==============================================================================

status=0
"$model" figures --line line.tab --pump pump.tab --vdd "$supply" --cloop "$cloop" \
    --leakage "$leakage" --bias-start "$bias_start" > figures.out 2> figures.err || status=$?
cat figures.err >&2
[ "$status" -le 1 ] || { echo "model: pelmodel exited with $status" >&2; exit "$status"; }

# The model's own CPU time and event count keep their values under names of
# their own, so that cpu_s is the whole bench's
sed -e 's/^cpu_s = /model_cpu_s = /' -e 's/^events = /model_events = /' figures.out
grep -q '^bw_min_mhz = ' figures.out || { echo "model: pelmodel printed no bandwidth" >&2; exit 1; }

child_cpu
echo "cpu_s = $(awk -v c="$cpu_now" 'BEGIN { printf "%.0f", c }')"
