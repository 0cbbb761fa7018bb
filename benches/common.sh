# ------------------------------------------------------------------------------
# common.sh    Shell parts shared by the command benches
# ------------------------------------------------------------------------------
# Sourced after the bench sets bench (its name for messages). The functions
# write deck lines to stdout, except where noted.

# Wire load of every local net: 0.15 fF, or 0.3 fF in the doubled-wire runs,
# whose bench sets cwire before it sources this file
cwire=${cwire:-0.15f}

# One thread and the kit's OSDI models for every ngspice run in this folder
spice_init() {
    printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
}

# ==============================================================================
# Deck parts
# ==============================================================================

# Inverter pair that gives every input a real edge and source impedance
drivers() {
    cat <<'EOF'
.subckt driver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire}
.ends driver
vlow low 0 0
EOF
}

# Static pin of the controller: pin NAME LEVEL (0 or 1)
pin() {
    local level=low
    [ "$2" = 1 ] && level=drive
    echo "xd$1 drive 0 $level $1 driver"
}

band_pins() {
    local band=$1 bit
    for bit in 0 1 2 3; do pin "band$bit" $(( (band >> bit) & 1 )); done
}

# Ratio pins for N: ratio_pins N
ratio_pins() {
    local code=$(( ($1 - 10) / 2 )) bit
    for bit in 0 1 2; do pin "r$bit" $(( (code >> bit) & 1 )); done
}

# ==============================================================================
# Runs
# ==============================================================================

# Runs DECK.sp and requires its data file: simulate DECK DATA WHAT
simulate() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "$bench: ngspice failed on $3, see $1.log" >&2; exit 1; }
    [ -s "$2" ] || { echo "$bench: $3 wrote no data, see $1.log" >&2; exit 1; }
}

# ASAP7 runs can abort with exit code 0, so a transient's data must reach
# its stop time: reached_end DATA STOP WHAT
reached_end() {
    local last
    last=$(tail -n 1 "$1" | awk '{ print $1 }')
    awk -v last="$last" -v stop="$2" 'BEGIN { exit !(last >= 0.999 * stop) }' \
        || { echo "$bench: $3 stopped at $last s of $2 s" >&2; exit 1; }
}

# CPU seconds of the simulations run so far, into cpu_now. times must run in
# this shell, not in a subshell, to see its children.
child_cpu() {
    times > cpu.times
    cpu_now=$(awk 'NR == 2 {
        split($1, user, /[ms]/); split($2, kernel, /[ms]/)
        printf "%.3f", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }' cpu.times)
}
