# ------------------------------------------------------------------------------
# carry.sh    Pump-off lead-in, its saved state and the carry
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Lead-in
# ==============================================================================
# The loop from the fitted lock point through the controller's close with
# the pump off. vctrl holds on the loop capacitor, so the release step dies
# by the carry c at each injection instead of by 1 - G, and the run ends in
# lock. Its last point is the saved state of the runs from lock.

lead_in_deck() {
    loop_circuit preset=0 pump_en=0
    echo ".include start.inc"
    echo ".save v(xtop.refpd) v(xtop.fb)"
    state_saves
    echo ".tran 1p $lead_stop 0 $1"
    cat <<'EOF'
.control
run
let refpd = v(xtop.refpd)
let fb = v(xtop.fb)
set wr_vecnames
set wr_singlescale
wrdata lead.dat refpd fb
EOF
    state_echo
    echo ".endc"
    echo ".end"
}

# The lead-in holds vctrl at the fitted table's lock point, where its errors
# settle a few picoseconds from the pump-on loop's level (-2.5 against
# +0.4 ps at ss, N = 18), which the pump-on loop would then reach by only
# 1 - G a cycle. vctrl of the saved state is therefore moved by the settled
# pump-off error of injection lead_level over k_line T_ref, the fitted
# table's, so that an ideal phase detector would hold it, and the run from
# lock starts within the detector's own offset of its level (design notes,
# 2.104).
lead_level=3

# Error of the lead-in at injection lead_level, fb less refpd at half the
# supply, in lead.txt, and vctrl of lock.inc moved by it
state_to_lock() {
    awk -v at="$(injection_time "$lead_level")" -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
        NR == 1 { for (k = 1; k <= NF; ++k) column[$k] = k; next }
        {
            r = $column["refpd"]; f = $column["fb"]
            if (NR > 2 && lastr < half && r >= half) {
                edge = time + (half - lastr) / (r - lastr) * ($1 - time)
                if (edge > at - 0.5e-9 && edge < at + 0.5e-9) reference = edge }
            if (NR > 2 && lastf < half && f >= half) {
                edge = time + (half - lastf) / (f - lastf) * ($1 - time)
                if (edge > at - 0.5e-9 && edge < at + 0.5e-9) { feedback = edge; ++edges } }
            time = $1; lastr = r; lastf = f }
        END {
            if (reference == "" || edges != 1) exit 1
            printf "lead_error_ps = %.3f\n", (feedback - reference) * 1e12 }' lead.dat > lead.txt \
        || { echo "loop: the lead-in at N = $ratio has no error at injection $lead_level" >&2; exit 1; }
    awk -v e="$(awk '$1 == "lead_error_ps" { print $3 }' lead.txt)" -v k="$kline_lock" -v t="$reference_period" \
        'BEGIN { printf "vctrl_shift_mv = %.4f\n", e * 1e-12 / (k * t) * 1e3 }' >> lead.txt
    awk -v shift="$(awk '$1 == "vctrl_shift_mv" { print $3 }' lead.txt)" -F'=' '
        $1 == ".ic v(xtop.vctrl)" { printf "%s=%.6f\n", $1, $2 + shift * 1e-3; moved = 1; next } { print }
        END { if (!moved) exit 1 }' lock.inc > lock_moved.inc \
        || { echo "loop: no vctrl in the saved state at N = $ratio" >&2; exit 1; }
    mv lock_moved.inc lock.inc
}

# Lead-in of INJECTIONS injections, with the reference stepped at
# reference_step where it is set: lead_in INJECTIONS. It stops one
# nanosecond before the next reference edge, late by the step where there
# is one.
lead_in() {
    local late=0
    [ -n "$reference_step" ] && late=$step_ps
    lead_stop=$(awk -v e="$(injection_time $(( $1 + 1 )))" -v late="$late" \
        'BEGIN { printf "%.6g", e - 1e-9 + late * 1e-12 }')
    spice_steps lead_in_deck lead "$lead_stop" "the lead-in"
    state_read lead "$lead_stop"
    state_to_lock
}

# ==============================================================================
# Carry
# ==============================================================================
# The share c of the error that an injection keeps into the next cycle, from
# the lead-in. The errors settle at the ring's own drift, and the step of the
# reference moves the error at carry_injection alone. The lead-in runs on to
# the injection after it.

carry_run() {
    reference_step=$carry_injection
    lead_in $(( carry_injection + 1 ))
    reference_step=""
    "$measure" carry lead.dat --vdd "$supply" --close "$deck_close" \
        --step "$(injection_time "$carry_injection")" > carry.out \
        || { echo "loop: pelmeas failed on the carry run at N = $ratio" >&2; exit 1; }
    carry_bench=$(awk '$1 == "carry" { print $3 }' carry.out)
    [ -n "$carry_bench" ] || { echo "loop: the carry run at N = $ratio gave no carry" >&2; exit 1; }
    {
        awk '{ if ($1 == "carry") $1 = "carry_bench"; print }' carry.out
        awk '{ print "carry_" $0 }' lead.step
    } > carry.txt
}
