# ------------------------------------------------------------------------------
# model.sh    Model runs beside the transistors
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Model beside the transistors
# ==============================================================================
# The model takes this corner's fitted line, the pump's table with the icp
# that the pump drew before the close in the transistor run, the leakage on
# vctrl, and the window that the run measured. Its settling run starts from
# the controller's close with the searched band, as the whole close does.

model_tables() {
    local width centre
    icp_run=$(awk '$1 == "icp_close_ua" { print $3 * 1e-6 }' figures.txt)
    [ -n "$icp_run" ] || { echo "loop: no icp before the close at N = $ratio" >&2; exit 1; }
    table_pump "$icp_run"
    table_leakage "$icp_run" "0.30 0.35 0.40"
    leakage=$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)
    cloop=$(awk '$1 == "cloop_f" { print $3 }' leakage.out)
    width=$(awk '$1 == "win_width_frac" { print $3 }' figures.txt)
    centre=$(awk '$1 == "win_centre_frac" { print $3 }' figures.txt)
    [ -n "$width" ] && [ -n "$centre" ] || { echo "loop: the run at N = $ratio measured no window" >&2; exit 1; }
    printf "model_window_width_frac = %s\nmodel_window_centre_frac = %s\n" "$width" "$centre" > window.txt
    common=(--line line_fit.tab --pump pump.tab --vdd "$supply" --cloop "$cloop" --leakage "$leakage"
            --ratio "$ratio" --band "$band" --window-width "$width" --window-centre "$centre"
            --preset-tau "$preset_tau" --carry "$carry_bench")
}

# Offsets of the close that the transistors have and the line table lacks:
# the release step, the first error of the pump-off run from the fitted lock
# point, and the preset switch's step as it opens, from the preset deck
close_offsets() {
    release_step=$(awk '$1 == "carry_first_ps" { print $3 }' carry.txt)
    [ -n "$release_step" ] || { echo "loop: the carry run at N = $ratio gave no first error" >&2; exit 1; }
    offsets=(--release-step-ps "$release_step" --preset-step-mv "$preset_step")
}

# Settling run from the controller's close, into settle.txt, with the
# offsets of the close and any others given
settling_run() {
    close_offsets
    "$model" close "${common[@]}" "${offsets[@]}" "$@" --cycles 20 > settle.txt \
        || { echo "loop: the model's settling run failed at N = $ratio" >&2; exit 1; }
}

# Phase step of the model comparison at this ratio. The model takes the same
# late step from lock, with the window that the run measured. The transistor
# errors are taken about the mean of the four errors before the step (base),
# and pelmeas fit takes the ten after it with the two before, because the
# pump-on loop still settles from the lead-in's pump-off level at the step:
# it fits G and c with the settled level's offset from base, and its
# gain_two is -e_2/e_1 of the step's own response, the errors about the
# settled level less what the settling before the step goes on to. That is
# gain_transistor, and the model's is -e_2/e_1 of its own run. model_error_pct
# is the largest difference of the two responses over ten cycles, over the
# step, with the transistor errors about the fitted settled level. The larger
# step leaves the window by large_step_margin_ps and runs in the model only.
model_step() {
    local period late_half large
    period=$(awk -v n="$ratio" -v t="$reference_period" 'BEGIN { print t / n }')
    late_half=$(awk -v w="$(awk '$1 == "model_window_width_frac" { print $3 }' window.txt)" \
        -v c="$(awk '$1 == "model_window_centre_frac" { print $3 }' window.txt)" -v p="$period" \
        'BEGIN { printf "%.3f", (w / 2 + c) * p * 1e12 }')
    large=$(awk -v h="$late_half" -v m="$large_step_margin_ps" 'BEGIN { printf "%.0f", h + m }')
    "$model" step "${common[@]}" --kind phase --cycles "$step_cycles" --error-ps "-$step_ps" > step.out \
        || { echo "loop: pelmodel step failed at N = $ratio" >&2; exit 1; }
    "$model" step "${common[@]}" --kind phase --cycles "$step_cycles" --error-ps "-$large" > large.out \
        || { echo "loop: pelmodel step of the larger step failed at N = $ratio" >&2; exit 1; }

    # Transistor errors by injection
    awk -v d="$deck_close" -v t="$reference_period" 'FNR > 1 {
            k = int(($1 - d) / t + 0.5); printf "%d %.6f\n", k, $2 * 1e12 }' errors.dat > injections.txt
    awk -v first="${settled_before% *}" -v last="${settled_before#* }" -v at="$step_injection" \
        -v cycles="$step_cycles" '
        { error[$1] = $2 }
        END {
            for (k = first; k <= last; ++k) {
                if (!(k in error)) { printf "loop: no error at injection %d\n", k > "/dev/stderr"; exit 1 }
                base += error[k] / (last - first + 1) }
            print "cycle error_ps"
            for (k = at - 2; k < at + cycles; ++k) {
                if (!(k in error)) { printf "loop: no error at injection %d\n", k > "/dev/stderr"; exit 1 }
                printf "%d %.6f\n", k - at + 1, error[k] - base }
            printf "%.6f\n", base > "base.txt" }' injections.txt > transistor_step.dat \
        || { echo "loop: the run at N = $ratio lacks errors around the step" >&2; exit 1; }
    awk 'BEGIN { print "cycle error_ps" } $1 ~ /^error_ps_/ { print substr($1, 10), $3 }' step.out > model_step.dat
    "$measure" fit transistor_step.dat > transistor_fit.txt \
        || { echo "loop: pelmeas fit failed on the transistor step at N = $ratio" >&2; exit 1; }
    "$measure" fit model_step.dat > model_fit.txt \
        || { echo "loop: pelmeas fit failed on the model's step at N = $ratio" >&2; exit 1; }

    awk -v step="$step_ps" -v large="$large" -v late_half="$late_half" -v cycles="$step_cycles" \
        -v tolerance="$settled_tolerance_ps" -v after="${settled_after% *}" -v at="$step_injection" \
        -v base="$(cat base.txt)" '
        FILENAME == "transistor_fit.txt" { transistor[$1] = $3; next }
        FILENAME == "model_fit.txt" { fitted[$1] = $3; next }
        FILENAME == "step.out" && $1 ~ /^error_ps_/ { model[substr($1, 10) + 0] = $3; next }
        FILENAME == "large.out" && $1 ~ /^error_ps_/ { wide[substr($1, 10) + 0] = $3; next }
        FILENAME == "transistor_step.dat" && FNR > 1 && $1 >= 1 { own[$1 + 0] = $2; next }
        END {
            if (!(cycles in own) || !(cycles in model) || !(cycles in wide) || !("gain_two" in transistor) \
                || !("gain_two" in fitted)) {
                print "loop: the step comparison lacks errors or fits" > "/dev/stderr"; exit 1 }
            settled = transistor["fit_base_ps"]
            print "# late phase step of " step " ps, errors in ps about the settled level" > "step.txt"
            print "cycle transistor model difference larger_step_model" > "step.txt"
            for (k = 1; k <= cycles; ++k) {
                difference = own[k] - settled - model[k]
                if (difference < 0) difference = -difference
                if (difference > worst) { worst = difference; worst_at = k }
                printf "%d %.3f %.3f %.3f %.3f\n", k, own[k] - settled, model[k], difference, wide[k] > "step.txt"
                if (k + at - 1 >= after - 1) {
                    away = own[k] - settled; if (away < 0) away = -away
                    if (away > late_settled) late_settled = away } }
            gain = -model[2] / model[1]
            if (!(gain > 0)) { print "loop: the model gave no loop gain" > "/dev/stderr"; exit 1 }
            difference = transistor["gain_two"] - gain
            if (difference < 0) difference = -difference
            printf "step_ps = %s\nstep_base_ps = %.3f\nstep_window_late_half_ps = %.3f\n", step, base, late_half
            printf "step_window_margin_ps = %.3f\n", late_half - step + base
            printf "step_settled_error_ps = %.3f\n", late_settled
            printf "gain_transistor = %.4f\ngain_transistor_raw = %.4f\n", transistor["gain_two"], transistor["gain_two_raw"]
            printf "gain_model = %.4f\n", gain
            printf "gain_fit_transistor = %.4f\ncarry_transistor = %.4f\n", transistor["gain_fit"], transistor["carry_fit"]
            printf "fit_base_transistor_ps = %.3f\nfit_residual_transistor_ps = %.4f\n", settled, transistor["fit_residual_ps"]
            printf "gain_fit_model = %.4f\ncarry_fit_model = %.4f\n", fitted["gain_fit"], fitted["carry_fit"]
            printf "fit_residual_model_ps = %.4f\n", fitted["fit_residual_ps"]
            printf "model_gain_error_pct = %.2f\n", 100 * difference / gain
            printf "model_error_pct = %.2f\nmodel_error_cycle = %d\n", 100 * worst / step, worst_at
            printf "large_step_ps = %s\nlarge_error_ps_2 = %.3f\nlarge_error_ps_10 = %.3f\n",
                large, wide[2], wide[cycles]
            if (late_settled > tolerance)
                printf "loop: the errors from injection %d on lie up to %.2f ps from the settled level, over %s ps\n",
                    after - 1, late_settled, tolerance > "/dev/stderr" }' \
        transistor_fit.txt model_fit.txt step.out large.out transistor_step.dat > model.txt
}

# The step comes first, because its settled level, the base of the errors
# before the step and the fitted offset from it, is the settling run's
# settled offset
model_runs() {
    model_step
    settled_offset=$(awk '$1 == "step_base_ps" { base = $3 } $1 == "fit_base_transistor_ps" { offset = $3 }
        END { if (base == "" || offset == "") exit 1; printf "%.3f", base + offset }' model.txt) \
        || { echo "loop: no settled level from the step at N = $ratio" >&2; exit 1; }
    echo "settled_offset_ps = $settled_offset" >> model.txt

    # Bandwidth of the searched band with the carry that the pump-off run
    # measured, beside the model bench's, which takes no carry
    "$model" gain "${common[@]}" | awk '$1 == "bw_mhz" { found = 1; print "bw_carry_mhz = " $3 }
        END { if (!found) exit 1 }' >> model.txt \
        || { echo "loop: pelmodel gain gave no bandwidth at N = $ratio" >&2; exit 1; }
    settling_run --settled-offset-ps "$settled_offset"
}
