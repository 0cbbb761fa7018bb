# ------------------------------------------------------------------------------
# carry.sh    Pump-off run that measures the carry
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ---- Carry --------------------------------------------------------------------
# The share c of the error that an injection keeps into the next cycle, from
# the loop with the pump off. vctrl holds at the fitted lock point on the
# loop capacitor, so the errors settle at the ring's own drift, and the step
# of the reference moves the error at carry_injection alone.

carry_deck() {
    loop_circuit preset=0 pump_en=0
    echo ".include start.inc"
    echo ".save v(xtop.refpd) v(xtop.fb)"
    echo ".tran 1p $carry_stop 0 $1"
    cat <<'EOF'
.control
run
let refpd = v(xtop.refpd)
let fb = v(xtop.fb)
set wr_vecnames
set wr_singlescale
wrdata carry.dat refpd fb
.endc
.end
EOF
}

carry_run() {
    carry_stop=$(awk -v e="$(injection_time $(( carry_injection + 1 )))" 'BEGIN { printf "%.6g", e + 0.5e-9 }')
    reference_step=$carry_injection
    spice_steps carry_deck carry "$carry_stop" "the carry run"
    reference_step=""
    "$measure" carry carry.dat --vdd "$supply" --close "$deck_close" \
        --step "$(injection_time "$carry_injection")" > carry.out \
        || { echo "loop: pelmeas failed on the carry run at N = $ratio" >&2; exit 1; }
    carry_bench=$(awk '$1 == "carry" { print $3 }' carry.out)
    [ -n "$carry_bench" ] || { echo "loop: the carry run at N = $ratio gave no carry" >&2; exit 1; }
    {
        awk '{ if ($1 == "carry") $1 = "carry_bench"; print }' carry.out
        awk '{ print "carry_" $0 }' carry.step
    } > carry.txt
}
