# ------------------------------------------------------------------------------
# lock.sh    Searched band, fitted ring and runs from lock
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Line of the searched band
# ==============================================================================
# The band's table from 0 V to vdd, the line alone as in the model bench, and
# its lock point. The estimate of each level follows the generic shape
# through the band's period at vdd/2, 1.3 times longer, which covers the
# band's slower ends at every corner.

band_line() {
    local middle
    table_levels
    table_generic
    middle=$(awk -v band="$band" '$1 == band { print $2 }' ../search/vmid.txt)
    awk -v p="$middle" '{ x = $1 > 0.2 ? $1 - 0.2 : 0
        printf "%s %.4g\n", $1, 1.3 * p * exp(-1.3 * (x - 0.15)) }' line.generic > line.estimate
    table_line_start
    table_band "$band" "$iline"
    table_pump "$icp"
    vtable=$("$model" gain --line line.tab --pump pump.tab --vdd "$supply" --cloop 1e-12 --leakage 0 \
                 --ratio "$ratio" --band "$band" | awk '$1 == "vctrl_lock_v" { print $3 }')
    [ -n "$vtable" ] || { echo "loop: band $band of the line table has no lock point at N = $ratio" >&2; exit 1; }
}

# ---- Free-running ring --------------------------------------------------------
# The line alone runs slower than the ring in the loop, by 1.3% at tt in band
# 13, so the model's line is fitted to the loop's own ring: a short run from
# the starting point with the pump off holds vctrl at the table's lock point,
# and the mean period of clk between 2 ns and the first window scales the
# band's table. The fitted table's lock point starts the run from lock.

fit_line() {
    local estimate rises
    estimate=$(awk -v n="$ratio" -v t="$reference_period" 'BEGIN { print t / n }')
    rises=$(awk -v e="$estimate" 'BEGIN { print int(2.6e-9 / e / 1.05) + 1 }')
    free_deck() {
        loop_circuit preset=0 pump_en=0
        echo ".include start.inc"
        echo ".save v(xtop.clk)"
        echo ".tran 1p 4.8n 0 $1"
        cat <<EOF
.control
run
let half = $supply/2
meas tran ta when v(xtop.clk)=\$&half rise=1 from=2n
meas tran tb when v(xtop.clk)=\$&half rise=$rises from=2n
let period = (tb - ta)/($rises - 1)
echo "free_period: \$&period \$&tb"
wrdata free.dat v(xtop.clk)
.endc
.end
EOF
    }
    spice_steps free_deck free 4.8e-9 "the free-running ring"
    fit=$(awk -v n="$ratio" -v t="$reference_period" '$1 == "free_period:" {
            if ($3 > 4.8e-9 || !($2 > 0)) exit 1
            printf "%.6f", $2 * n / t }' free.log) \
        || { echo "loop: the free-running ring at N = $ratio gave no period before 4.8 ns" >&2; exit 1; }
    [ -n "$fit" ] || { echo "loop: the free-running ring at N = $ratio printed no period" >&2; exit 1; }

    awk -v fit="$fit" '/^#/ || $1 == "band" { print; next } { printf "%s %s %.6e\n", $1, $2, $3 * fit }' \
        line.tab > line_fit.tab
    "$model" gain --line line_fit.tab --pump pump.tab --vdd "$supply" --cloop 1e-12 --leakage 0 \
        --ratio "$ratio" --band "$band" > fit_gain.out
    vlock=$(awk '$1 == "vctrl_lock_v" { print $3 }' fit_gain.out)
    kline_lock=$(awk '$1 == "kline_per_v" { print $3 }' fit_gain.out)
    [ -n "$vlock" ] && [ -n "$kline_lock" ] \
        || { echo "loop: the fitted line has no lock point or k_line at N = $ratio" >&2; exit 1; }
    printf "band_searched = %s\nvctrl_table_lock_v = %s\nline_fit = %s\nvctrl_start_v = %s\n" \
        "$band" "$vtable" "$fit" "$vlock" > fit.txt
}

# ---- Loop run -----------------------------------------------------------------

loop_deck() {
    local step=$1
    shift
    {
        loop_circuit "$@"
        echo ".include $state"
        echo ".save v(xtop.clk) v(clk_out) v(xtop.refpd) v(xtop.fb) v(xtop.win) v(xtop.xline.lo) v(hit) v(xtop.vctrl) i(vsup) @n.xtop.xpump.nicp1[ids]"
        echo ".tran 1p $run_stop 0 $step"
        cat <<'EOF'
.control
run
inventory
let mx = v(xtop.clk)
let clk_out = v(clk_out)
let refpd = v(xtop.refpd)
let fb = v(xtop.fb)
let win = v(xtop.win)
let lo = v(xtop.xline.lo)
let hit = v(hit)
let vctrl = v(xtop.vctrl)
let ivdd = -i(vsup)
let icp = @n.xtop.xpump.nicp1[ids]
set wr_vecnames
set wr_singlescale
wrdata loop.dat mx clk_out refpd fb win lo hit vctrl ivdd icp
.endc
.end
EOF
    }
}

# Runs the loop to run_stop and measures it: run_loop "PELMEAS OPTIONS"
# [PIN=LEVEL ...]
run_loop() {
    local options=$1
    shift
    child_cpu
    local begin=$cpu_now
    spice_steps loop_deck loop "$run_stop" "the loop run" "$@"
    child_cpu
    loop_cpu=$(awk -v begin="$begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

    "$measure" loop loop.dat --ratio "$ratio" --vdd "$supply" $options --errors errors.dat > figures.txt \
        || { echo "loop: pelmeas failed on the run at N = $ratio" >&2; exit 1; }
    echo "loop_cpu_s = $loop_cpu" >> figures.txt
    cat loop.step >> figures.txt
}

# vctrl of start.inc at the fitted line's lock point, for the runs from lock
start_at_lock() {
    sed "s/^\.ic v(xtop\.vctrl)=.*/.ic v(xtop.vctrl)=$vlock/" start.inc > start_lock.inc
    grep -q "^\.ic v(xtop\.vctrl)=$vlock" start_lock.inc \
        || { echo "loop: no vctrl in the starting point at N = $ratio" >&2; exit 1; }
    mv start_lock.inc start.inc
}

# Time of the reference edge of injection K: injection_time K
injection_time() {
    awk -v d="$deck_close" -v k="$1" -v t="$reference_period" 'BEGIN { printf "%.6g", d + k * t }'
}

# Settled spans for pelmeas, each from half a nanosecond before the
# injection that starts its first cycle: settled_spans "FIRST LAST" ...
settled_spans() {
    local spans="" first last pair
    for pair in "$@"; do
        read -r first last <<< "$pair"
        spans="$spans${spans:+,}$(awk -v a="$(injection_time $(( first - 1 )))" -v b="$(injection_time "$last")" \
            'BEGIN { printf "%.6g:%.6g", a - 0.5e-9, b + 0.5e-9 }')"
    done
    echo "$spans"
}

# Run from lock: the saved state, every pin at its level in lock and the
# step. The errors count from injection 0, the first reference edge at 1 ns,
# and the run stops half a nanosecond after its last injection, as the
# lead-in's carry does.
from_lock_options() {
    printf -- "--close %s --settled %s" \
        "$(awk -v e="$(injection_time 0)" 'BEGIN { printf "%.6g", e - 0.5e-9 }')" "$(settled_spans "$@")"
}

split_run() {
    local injections=$(( step_injection + step_cycles - 1 ))
    step_edge=$(injection_time "$step_injection")
    run_stop=$(awk -v e="$(injection_time "$injections")" 'BEGIN { printf "%.6g", e + 0.5e-9 }')
    reference_step=$step_injection
    state=lock.inc
    run_loop "$(from_lock_options "$settled_before" "$settled_after")"
    state=start.inc
    reference_step=""
    settled_errors "$settled_spread_ps" "$settled_before"
    settled_errors "" "$settled_after"
}

# Run from lock with the doubled wire load, as the split run but without the
# step, from the state of a lead-in without the step
wire_run() {
    local first last
    read -r first last <<< "$settled_wire"
    run_stop=$(awk -v e="$(injection_time "$last")" 'BEGIN { printf "%.6g", e + 0.5e-9 }')
    state=lock.inc
    run_loop "$(from_lock_options "$settled_wire")"
    state=start.inc
    settled_errors "$settled_spread_ps" "$settled_wire"
}

# Error of every injection that ends a settled cycle, and the spread of each
# span, flagged where it exceeds TOLERANCE unless that is empty:
# settled_errors TOLERANCE "FIRST LAST" ...
settled_errors() {
    local tolerance=$1
    shift
    awk -v d="$deck_close" -v t="$reference_period" -v spans="$*" -v tolerance="$tolerance" '
        FNR > 1 { k = int(($1 - d) / t + 0.5); error[k] = $2 * 1e12 }
        END {
            count = split(spans, bound, " ")
            for (s = 1; s < count; s += 2) {
                first = bound[s]; last = bound[s + 1]
                for (k = first; k <= last; ++k) {
                    if (!(k in error)) { printf "loop: no error at injection %d\n", k > "/dev/stderr"; exit 1 }
                    printf "settled_error_ps_%d = %.3f\n", k, error[k]
                    if (k == first || error[k] < low) low = error[k]
                    if (k == first || error[k] > high) high = error[k] }
                printf "settled_spread_ps_%d_%d = %.3f\n", first, last, high - low
                if (tolerance != "" && high - low > tolerance)
                    printf "loop: the errors of injections %d to %d spread over %.2f ps, over %s ps\n",
                        first, last, high - low, tolerance > "/dev/stderr" } }' errors.dat >> figures.txt \
        || { echo "loop: the run at N = $ratio lacks errors over the settled cycles" >&2; exit 1; }
}
