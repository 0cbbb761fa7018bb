# ------------------------------------------------------------------------------
# deck.sh    Deck of the whole loop and its starting point
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Deck parts
# ==============================================================================

top() {
    cat <<EOF
.include $header
.include $netlist
.include $root/top/pelmdll.sp
.param cwire=$cwire
.options method=trap
xtop vdd 0 ref r0 r1 r2 band0 band1 band2 band3 inj rst pump_en preset pd clk_en clk_out tc hit pelmdll
Cspine clk_out 0 {100f*cscale}
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2
Ntcp tcb tc vdd vdd pmos_lvt l=20n nfin=2
Ntcn tcb tc 0 0 nmos_lvt l=20n nfin=2
Cw_hitb hitb 0 {cwire}
Cw_tcb tcb 0 {cwire}
EOF
    drivers
}

# Supplies: ramp TIME, or a constant supply where the run starts from an
# operating point. The drivers have their own source, so that ivdd is the
# IP's current alone.
supplies() {
    if [ "$1" = 0 ]; then
        echo "vsup vdd 0 {vdd}"
        echo "vdrive drive 0 {vdd}"
    else
        echo "vsup vdd 0 pwl(0 0 $1 {vdd})"
        echo "vdrive drive 0 pwl(0 0 $1 {vdd})"
    fi
}

# ==============================================================================
# Closed loop
# ==============================================================================
# The deck carries the whole top level with the controller's pins replayed
# from its close. The run starts from an operating point with the bias's slow
# nodes at their settled values. restart holds win and ld high, so the inj
# latch is open and the mux passes ref until the close. A stepped reference
# (reference_step, the injection, set by the run) switches between two
# sources while both are low.

reference_step=""

# Starting state of a loop run: start.inc, the operating point, or lock.inc,
# the state saved at the end of the lead-in
state=start.inc

# Tile clock gate: open in the runs that start in lock, and in the whole
# close shut from the start and driven by the lock flag of the run's own hits
clock_gate=open

# ---- Lock flag of the whole close ---------------------------------------------
# clk_en rises with the lock flag of the run's own hits, not at the Icarus
# run's lock time. The deck follows the controller's lock detector flop for
# flop in XSPICE: hit through the two-flop synchroniser on ref, sampled from
# the fourth rising edge of RUN on (LOCK_BLANK_CYCLES), the flag set by eight
# hits in a row, and clk_en equal to the flag. Each flop switches a launch
# delay after its edge, as the replayed pins do.

lock_flag() {
    awk -v closing="$deck_close" -v t="$reference_period" -v launch="$launch" -v vdd="$supply" 'BEGIN {
        sample = closing + 3.5 * t
        printf "vsamplein samplein 0 pwl(0 0 %.6g 0 %.6g {vdd})\n", sample, sample + 50e-12
        printf "abridge [ref hit samplein] [ref_d hit_d sample_d] to_logic\n"
        printf ".model to_logic adc_bridge(in_low=%.4f in_high=%.4f rise_delay=1p fall_delay=1p)\n", vdd / 2, vdd / 2
        printf ".model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=%.6g fall_delay=%.6g)\n", launch, launch
        printf "aclear sample_d clear_d not_gate\n"
        printf ".model not_gate d_inverter(rise_delay=1p fall_delay=1p)\n"
        printf "async1 hit_d ref_d null null hit_first hit_first_b flop\n"
        printf "async2 hit_first ref_d null null hit_seen hit_seen_b flop\n"
        previous = "hit_seen"
        for (k = 1; k <= 7; ++k) {
            printf "ahits%d %s ref_d null clear_d hits%d hits%d_b flop\n", k, previous, k, k
            previous = "hits" k; list = list " hits" k }
        printf "aeight [hit_seen%s] eight and_gate\n", list
        printf ".model and_gate d_and(rise_delay=1p fall_delay=1p)\n"
        printf "aflag [eight lock] lock_next or_gate\n"
        printf ".model or_gate d_or(rise_delay=1p fall_delay=1p)\n"
        printf "alock lock_next ref_d null clear_d lock lock_b flop\n"
        printf "alevel [lock] [clk_enin] to_level\n"
        printf ".model to_level dac_bridge(out_low=0 out_high=%.4f t_rise=50p t_fall=50p)\n", vdd
        printf "xdclk_en drive 0 clk_enin clk_en driver\n" }'
}

loop_circuit() {
    echo "* closed loop at $SIGNOFF_CORNER, N = $ratio, band $band"
    top
    supplies 0
    if [ "$state" = lock.inc ]; then
        lock_pins "$@"
    else
        timeline_pins "$@"
    fi
    case "$clock_gate" in
        open) pin clk_en 1 ;;
        shut) pin clk_en 0 ;;
        flag) lock_flag ;;
    esac
    if [ -n "$reference_step" ]; then
        awk -v d="$deck_close" -v t="$reference_period" -v k="$reference_step" -v late="$step_ps" 'BEGIN {
            printf "vrefa refa 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)\n"
            printf "vrefb refb 0 pulse(0 {vdd} %.6g 50p 50p 1.95n 4n)\n", 1e-9 + late * 1e-12
            printf "brefin refin 0 v = time < %.6g ? v(refa) : v(refb)\n", d + k * t - 0.5e-9 }'
    else
        echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    fi
    echo "xdref drive 0 refin ref driver"
}

# ---- Starting point -----------------------------------------------------------
# Newton, gmin and source stepping all fail on the whole top level from a
# cold guess, through the pump's stacks. An operating point with a 10 GOhm
# shunt on every node, 35 pA at mid-rail, converges, but at ff it does so
# only from the same circuit's solution at -20 C, and the shunt-free
# operating point does not converge at -40 C even from there. The run
# therefore starts from the shunted solution, with every node held at it by
# .ic while ngspice finds the devices' inner nodes, and released at the
# first step. It has no shunt.

# Operating point with a 10 GOhm shunt: start_op NAME TEMP NODESETS VCTRL
# [try] [PIN=LEVEL ...]. With try, a run that does not converge returns
# non-zero instead of stopping the bench.
start_op() {
    local name=$1 temperature=$2 nodesets=$3 level=$4 try=$5
    shift 5
    {
        loop_circuit "$@"
        echo ".ic v(xtop.vctrl)=$level"
        echo "$seed"
        [ -n "$temperature" ] && echo ".temp $temperature"
        [ -n "$nodesets" ] && echo ".include $nodesets"
        echo ".options rshunt=1e10"
        echo ".tran 1p 1p"
        cat <<EOF
.control
run
set wr_vecnames
set wr_singlescale
wrdata $name.dat all
.endc
.end
EOF
    } > "$name.sp"
    if [ "$try" = try ]; then
        ngspice -b "$name.sp" > "$name.log" 2>&1 && [ -f "$name.dat" ] && [ "$(wc -l < "$name.dat")" -ge 2 ]
        return
    fi
    simulate "$name" "$name.dat" "the starting point at ${temperature:-$SIGNOFF_TEMP C}"
}

# Node voltages of NAME.dat as KIND lines: node_lines NAME KIND. Branch
# currents and the models' inner nodes carry a #.
node_lines() {
    awk -v kind="$2" 'NR == 1 { for (k = 2; k <= NF; ++k) name[k] = $k; next }
        NR == 2 { for (k = 2; k <= NF; ++k)
            if (name[k] !~ /#/ && name[k] != "time") printf "%s v(%s)=%s\n", kind, name[k], $k }' \
        "$1.dat" > "$1.inc"
    [ -s "$1.inc" ] || { echo "loop: no node voltage in $1.dat" >&2; exit 1; }
}

# Starting point with vctrl at LEVEL into start.inc: starting_point LEVEL
# [PIN=LEVEL ...]. A start that fails is solved again with the solution at
# another temperature as nodesets: 10 C cooler and 10, 20 and 30 C warmer in
# turn. At ff the first try is 20 C warmer, because the shunted solution at
# -40 C converges from there alone (design notes, 2.31). At tt with the
# window's replica stages the solution 10 C warmer served at N = 18 (2.51),
# and at N = 10 from the fitted lock point neither 25 C, 35 C nor 45 C
# converged, and 15 C did (2.55).
starting_point() {
    local level=$1 nominal offset offsets="-10 10 20 30"
    shift
    nominal=$(awk '$1 == ".temp" { print $2 }' "$header")
    [ -n "$nominal" ] || { echo "loop: no .temp in $header" >&2; exit 1; }
    if [ "$SIGNOFF_CORNER" = ff ]; then
        offsets="20 10 30"
    elif start_op start "" "" "$level" try "$@"; then
        node_lines start .ic
        return
    fi
    for offset in $offsets; do
        local warm
        warm=$(awk -v nominal="$nominal" -v offset="$offset" 'BEGIN { print nominal + offset }')
        if start_op warm "$warm" "" "$level" try "$@"; then
            node_lines warm .nodeset
            if start_op start "" warm.inc "$level" try "$@"; then
                node_lines start .ic
                echo "loop: starting point at N = $ratio solved from the solution at $warm C" >&2
                return
            fi
        fi
        echo "loop: starting point at N = $ratio not solved from the solution at $warm C" >&2
    done
    echo "loop: no starting point at N = $ratio from any temperature tried, see start.log and warm.log" >&2
    exit 1
}

# ---- Runs ---------------------------------------------------------------------

# Writes NAME.sp with FUNCTION STEP [ARGUMENTS] and runs it at each of the
# largest steps in turn until NAME.dat reaches STOP: spice_steps FUNCTION
# NAME STOP WHAT [ARGUMENTS]
spice_steps() {
    local deck=$1 name=$2 stop=$3 what=$4 step
    shift 4
    for step in $largest_steps; do
        "$deck" "$step" "$@" > "$name.sp"
        rm -f "$name.dat"
        if ngspice -b "$name.sp" > "$name.log" 2>&1 && [ -s "$name.dat" ] \
            && awk -v stop="$stop" 'END { exit !($1 >= 0.999 * stop) }' "$name.dat"; then
            echo "largest_step_ps = ${step%p}" > "$name.step"
            return 0
        fi
        echo "loop: $what at N = $ratio stopped with a largest step of $step" >&2
        mv "$name.log" "$name.$step.log"
    done
    echo "loop: $what at N = $ratio did not run to its end, see $name.log" >&2
    exit 1
}

# ==============================================================================
# Saved lock state
# ==============================================================================
# The runs from lock start from every node of the lead-in, a pump-off run of
# the same deck through the close, written at its end and read back as .ic
# lines, so that the counter's release step has died out before they start.
# The counter, the band latches and the drivers keep their state in their
# nodes. XSPICE flops cannot be set by .ic, so the deck with the lock flag
# never starts from it.
#
# The lead-in ends exactly one nanosecond before a reference edge, the phase
# at which every loop deck starts, so the run from lock continues it with the
# reference unchanged from 1 ns. Its .save lines hold the nodes of the
# starting point and nothing else, because ngspice would keep every vector,
# and ngspice's echo gives each node to six digits, 1 uV or better.

state_chunk=40

# .save lines of the starting point's nodes
state_saves() {
    awk -F'[()]' '/^\.ic v\(/ { printf ".save v(%s)\n", $2 }' start.inc
}

# Control lines that echo every node at the last point as "state NODE VALUE"
state_echo() {
    echo "let last = length(time) - 1"
    echo "let state_end = time[last]"
    echo 'echo "state_time $&state_end"'
    awk -F'[()]' -v chunk="$state_chunk" '/^\.ic v\(/ {
            list = list " " $2
            if (++count % chunk == 0) { block(list); list = "" } }
        function block(names) {
            print "foreach node" names
            print "let value = v($node)[last]"
            print "echo \"state $node $&value\""
            print "end" }
        END { if (list != "") block(list) }' start.inc
}

# lock.inc from the state lines of NAME.log, which must cover every node of
# the starting point at the stop STOP: state_read NAME STOP
state_read() {
    awk -v stop="$2" '
        FILENAME == "start.inc" { if ($0 ~ /^\.ic v\(/) ++nodes; next }
        $1 == "state_time" { time = $2 }
        $1 == "state" && NF == 3 { printf ".ic v(%s)=%s\n", $2, $3; ++found }
        END {
            if (!(time >= 0.999 * stop && time <= 1.001 * stop)) {
                printf "loop: the lead-in ended at %s s, not at %s s\n", time, stop > "/dev/stderr"; exit 1 }
            if (found != nodes) {
                printf "loop: the lead-in wrote %d of %d nodes\n", found, nodes > "/dev/stderr"; exit 1 } }' \
        start.inc "$1.log" > lock.inc \
        || { echo "loop: no saved state at N = $ratio, see $1.log" >&2; exit 1; }
}

# Pins of a run from the saved state: every pin at the level of the close's
# last pins line, in lock, unless held. pump_en rises at pump_time, as after
# the controller's close, because the cycle that ends at injection 0 ran
# three quarters at the lead-in's vctrl and its error is not the run's own.
# lock_pins [PIN=LEVEL ...]
lock_pins() {
    awk -v holds="$*" -v pump="$pump_time" '
        BEGIN {
            n = split("pd rst preset inj pump_en r0 r1 r2 band0 band1 band2 band3", pin, " ")
            count = split(holds, hold, " ")
            for (k = 1; k <= count; ++k) { split(hold[k], part, "="); held[part[1]] = part[2] } }
        $1 == "pins" {
            found = 1
            level["pd"] = $3; level["rst"] = $4; level["preset"] = $5
            level["inj"] = $6; level["pump_en"] = $7
            for (b = 0; b < 3; ++b) level["r" b] = int($8 / 2 ^ b) % 2
            for (b = 0; b < 4; ++b) level["band" b] = int($9 / 2 ^ b) % 2 }
        END {
            if (!found) { print "loop: close.txt has no pins lines" > "/dev/stderr"; exit 1 }
            for (k = 1; k <= n; ++k) {
                name = pin[k]
                if (name in held) level[name] = held[name]
                if (name == "pump_en" && level[name] && !(name in held))
                    printf "v%sin %sin 0 pwl(0 0 %.6g 0 %.6g {vdd})\n", name, name, pump, pump + 50e-12
                else
                    printf "v%sin %sin 0 %s\n", name, name, level[name] ? "{vdd}" : 0
                printf "xd%s drive 0 %sin %s driver\n", name, name, name } }' close.txt
}
