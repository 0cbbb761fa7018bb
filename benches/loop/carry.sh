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
