# ------------------------------------------------------------------------------
# switch.sh    The model's ratio changes, from which the lock rows come
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Ratio change
# ==============================================================================
# The lock rows come from the first use, a ratio change. The model's
# controller runs its own SWITCH from lock at the other ratio, with both
# ratios' bands, fitted lines and windows. The old ratio's last count runs
# at its own lock point, and the new count starts from the preset. Besides
# the natural start from vmid, the preset level is taken at the band
# search's acceptance bound on either side of the new band's lock point, the
# worst starts that the band plan allows.
#
# The bound is the search's own rule on the counts of the line alone at
# vdd/2, c = 64 T_ref / (10 T), each of which can land on either whole
# number next to its ideal value. Between two codes the target is taken up
# to the midpoint of their counts, plus one count. Beyond an end code it is
# taken up to half the step to the code beside, plus two counts, because
# that step is itself read from two counts. The slow side looks towards the
# faster code above, and the fast side towards the slower code below.
acceptance_pct() {
    awk -v band="$1" -v side="$2" -v period_ref="$reference_period" '
        $1 ~ /^[0-9]+$/ && $2 > 0 { count[$1] = 64 * period_ref / (10 * $2) }
        END {
            if (!(band in count) || !((band + 1) in count || (band - 1) in count)) {
                printf "loop: no band step at band %d\n", band > "/dev/stderr"; exit 1 }
            if (side > 0 && (band + 1) in count)
                target = (count[band] + count[band + 1]) / 2 + 1
            else if (side > 0)
                target = count[band] + (count[band] - count[band - 1]) / 2 + 2
            else if ((band - 1) in count)
                target = (count[band - 1] + count[band]) / 2 - 1
            else
                target = count[band] - (count[band + 1] - count[band]) / 2 - 2
            printf "%.3f", 100 * (target / count[band] - 1) }' search/vmid.txt
}

# switch_run FROM TO NAME [P]
switch_run() {
    local from=$1 to=$2 name=$3 percent=${4:-} options=()
    [ -n "$percent" ] && options=(--preset-period-pct "$percent")
    "$model" switch "${switch_common[@]}" --from-ratio "$from" --from-band "$(band_of "$from")" \
        --ratio "$to" --band "$(band_of "$to")" "${options[@]}" --cycles 20 > "switch/$name.txt" \
        2> "switch/$name.err" || { cat "switch/$name.err" >&2
            echo "loop: the model's ratio change $name failed" >&2; exit 1; }
}

band_of() {
    awk '$1 == "band_searched" { print $3 }' "n$1/fit.txt"
}

# Line rows of both bands, the carry of each, and the new ratio's own pump,
# leakage, window and settled offset
switch_setup() {
    local to=$1 from=$2 width centre
    { cat "n$to/line_fit.tab"
      [ "$(band_of "$from")" = "$(band_of "$to")" ] || awk '!/^#/ && $1 != "band"' "n$from/line_fit.tab"; } \
        > "switch/line_$to.tab"
    { echo "band carry"
      for ratio in $to $from; do
          awk -v band="$(band_of "$ratio")" '$1 == "carry_bench" { print band, $3 }' "n$ratio/carry.txt"
      done | sort -u -k1,1n; } > "switch/carry_$to.tab"
    width=$(awk '$1 == "model_window_width_frac" { print $3 }' "n$to/window.txt")
    centre=$(awk '$1 == "model_window_centre_frac" { print $3 }' "n$to/window.txt")
    switch_common=(--line "switch/line_$to.tab" --pump "n$to/pump.tab" --vdd "$supply"
                   --cloop "$(awk '$1 == "cloop_f" { print $3 }' "n$to/leakage.out")"
                   --leakage "$(awk '$1 == "vctrl_leakage_a" { print $3 }' "n$to/leakage.out")"
                   --window-width "$width" --window-centre "$centre" --preset-tau "$preset_tau"
                   --carry-table "switch/carry_$to.tab" --preset-step-mv "$preset_step"
                   --settled-offset-ps "$(awk '$1 == "settled_offset_ps" { print $3 }' "n$to/model.txt")")
}

# The model's ratio changes into each ratio, from vmid and from half a band
# step either side
ratio_changes() {
    rm -rf switch
    mkdir switch
    child_cpu
    switch_begin=$cpu_now
    for to in $ratios; do
        from=$(for ratio in $ratios; do [ "$ratio" = "$to" ] || echo "$ratio"; done)
        switch_setup "$to" "$from"
        slow=$(acceptance_pct "$(band_of "$to")" 1) || exit 1
        fast=$(acceptance_pct "$(band_of "$to")" -1) || exit 1
        echo "$slow" > "switch/n${from}_n${to}_slow.pct"
        echo "$fast" > "switch/n${from}_n${to}_fast.pct"
        switch_run "$from" "$to" "n${from}_n${to}_vmid"
        switch_run "$from" "$to" "n${from}_n${to}_slow" "$slow"
        switch_run "$from" "$to" "n${from}_n${to}_fast" "$fast"
    done
    child_cpu
    switch_cpu=$(awk -v begin="$switch_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')
}

# Figures of the ratio changes, and the lock rows from them
ratio_change_figures() {
    for file in switch/*.txt; do
        name=$(basename "$file" .txt)
        [ -f "switch/$name.pct" ] && echo "switch_start_pct_$name = $(cat "switch/$name.pct")"
        awk -v name="$name" '$1 == "vctrl_preset_v" || $1 == "vctrl_lock_v" || $1 == "first_error_ps" \
            || $1 == "from_last_error_ps" || $1 == "lock_ns" || $1 == "lock_overshoots" \
            || $1 == "lock_flag_ns" { print "switch_" $1 "_" name, "=", $3 }' "$file"
    done
    echo "cpu_switch_s = $switch_cpu"

    # The old ratio's last count must end at its own lock point, or the
    # start of the new count is not the one the change claims
    awk '$1 == "from_last_error_ps" { ++seen; if ($3 > 5 || $3 < -5) {
            printf "loop: %s: the last count at the old ratio ended %s ps from lock\n", FILENAME, $3 > "/dev/stderr"
            bad = 1 } }
        END { if (seen != 6) { print "loop: " seen " of 6 ratio changes printed the old ratio'"'"'s last error" > "/dev/stderr"; exit 1 }
              exit bad }' switch/*.txt || exit 1

    # lock, its overshoots and the start error from the ratio changes that
    # start at the search's acceptance bound, the worst of both signs and
    # both ratios, and the natural start from vmid beside them
    awk '
        FILENAME ~ /_vmid/ && $1 == "start_error_ps" { natural = natural == "" || $3 < natural ? $3 : natural }
        FILENAME ~ /_vmid/ && $1 == "lock_ns" { natural_lock = $3 > natural_lock ? $3 : natural_lock }
        FILENAME !~ /_vmid/ && $1 == "start_error_ps" { ++starts; start = start == "" || $3 < start ? $3 : start }
        FILENAME !~ /_vmid/ && $1 == "lock_ns" { ++locks; lock = $3 > lock ? $3 : lock }
        FILENAME !~ /_vmid/ && $1 == "lock_overshoots" { ++counted; overshoots = $3 > overshoots ? $3 : overshoots }
        END {
            if (starts != 4 || locks != 4 || counted != 4 || natural == "") {
                print "loop: the ratio changes printed " starts " start errors, " locks " lock times and " \
                    counted " overshoot counts of 4" > "/dev/stderr"
                exit 1 }
            printf "lock_ns = %s\nlock_overshoots = %d\nstart_error_ps = %s\nnatural_start_error_ps = %s\nnatural_lock_ns = %s\n",
                lock, overshoots, start, natural, natural_lock }' switch/*.txt || exit 1
}
