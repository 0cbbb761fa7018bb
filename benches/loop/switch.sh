# ------------------------------------------------------------------------------
# switch.sh    The model's ratio changes, from which the lock rows come
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Ratio change
# ==============================================================================
# The lock rows come from the first use, a ratio change. The model's
# controller runs its own SWITCH from lock at the other ratio, with both
# ratios' bands, fitted lines and windows. vmid can lie up to half a band
# step from lock, so besides the natural start from vmid the preset level is
# also taken half a band step to either side of the new band's lock point,
# the worst starts that the band plan allows. Half a step is read from the
# line alone at vdd/2: towards the slower band below on the slow side and
# towards the faster band above on the fast side, and at an end band the
# step on its one side serves both.

half_step_pct() {
    awk -v band="$1" -v side="$2" '$1 ~ /^[0-9]+$/ { period[$1] = $2 }
        END {
            neighbour = side > 0 ? band - 1 : band + 1
            if (!(neighbour in period)) neighbour = side > 0 ? band + 1 : band - 1
            if (!(band in period) || !(neighbour in period) || !(period[band] > 0) || !(period[neighbour] > 0)) {
                printf "loop: no half band step at band %d\n", band > "/dev/stderr"; exit 1 }
            ratio = period[neighbour] / period[band]
            step = ratio > 1 ? ratio - 1 : 1 / ratio - 1
            printf "%.3f", side * 50 * step }' search/vmid.txt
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
        switch_run "$from" "$to" "n${from}_n${to}_vmid"
        switch_run "$from" "$to" "n${from}_n${to}_slow" "$(half_step_pct "$(band_of "$to")" 1)"
        switch_run "$from" "$to" "n${from}_n${to}_fast" "$(half_step_pct "$(band_of "$to")" -1)"
    done
    child_cpu
    switch_cpu=$(awk -v begin="$switch_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')
}

# Figures of the ratio changes, and the lock rows from them
ratio_change_figures() {
    for file in switch/*.txt; do
        name=$(basename "$file" .txt)
        awk -v name="$name" '$1 == "vctrl_preset_v" || $1 == "vctrl_lock_v" || $1 == "first_error_ps" \
            || $1 == "lock_ns" || $1 == "lock_flag_ns" { print "switch_" $1 "_" name, "=", $3 }' "$file"
    done
    echo "cpu_switch_s = $switch_cpu"

    # lock and start error from the ratio changes that start half a band step
    # from lock, the worst of both signs and both ratios, and the natural
    # start from vmid beside them
    awk '
        FILENAME ~ /_vmid/ && $1 == "start_error_ps" { natural = natural == "" || $3 < natural ? $3 : natural }
        FILENAME ~ /_vmid/ && $1 == "lock_ns" { natural_lock = $3 > natural_lock ? $3 : natural_lock }
        FILENAME !~ /_vmid/ && $1 == "start_error_ps" { ++starts; start = start == "" || $3 < start ? $3 : start }
        FILENAME !~ /_vmid/ && $1 == "lock_ns" { ++locks; lock = $3 > lock ? $3 : lock }
        END {
            if (starts != 4 || locks != 4 || natural == "") {
                print "loop: the ratio changes printed " starts " start errors and " locks " lock times of 4" > "/dev/stderr"
                exit 1 }
            printf "lock_ns = %s\nstart_error_ps = %s\nnatural_start_error_ps = %s\nnatural_lock_ns = %s\n",
                lock, start, natural, natural_lock }' switch/*.txt || exit 1
}
