#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh    Split run and whole close of the loop at one corner
# ------------------------------------------------------------------------------
set -euo pipefail

# split: the transistor loop started in lock at N = 18 and 10 with a phase
# step, the pump-off carry run, and the model's ratio changes and settling
# run from the controller's close. close: the whole transistor close at
# N = 18 from the controller's close, with the tile clock gated. wire2x: the
# split run's runs from lock without the step, with the doubled wire load.
mode=${1:-split}
case "$mode" in
    split) ratios="18 10" ;;
    close) ratios="18" ;;
    wire2x) ratios="18 10"; cwire=0.3f ;;
    *) echo "loop: mode $mode is not split, close or wire2x" >&2; exit 2 ;;
esac

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
supply=${SIGNOFF_VDD:?}
measure=$root/build/bin/pelmeas
model=$root/build/bin/pelmodel

reference_hz=250e6
reference_period=4e-9
settle_cycles=100

# Largest steps of the loop runs, tried in turn while ngspice stops on a time
# step too small. 1.5 ps gave the phase errors of 1 ps within 0.03 ps from
# the second injection on, at 0.7 times the CPU time. At ff the runs stopped
# at 1.5 ps as tc rose before the first injection, because the outputs of the
# controller's input gates on tc and hit carried no wire load: Newton diverged
# there (tcb at 10 V), and ngspice named the first unconverged node,
# xtop.xbias.run. Each now carries cwire as every local net does. At tt a
# largest step of 2 ps took about 12% less CPU in the runs from lock, but
# moved the first two errors at N = 10 by up to 0.17 ps and the model's gain
# error at N = 18 by 1.2 points, so the runs stay at 1.5 ps.
largest_steps="1.5p 1p"

# Controller's pins in the decks: the close falls on the reference edge at
# deck_close, and each pin changes a flop's clock-to-output after its edge
deck_close=1e-9
launch=50e-12

# Split run: both ratios run 16 injections from lock. The reference edge of
# step_injection and all after it come step_ps late, so the own edge is early
# and the error negative, and the ten errors from there are the model
# comparison. A late step keeps to the window's late half, (width/2 + centre)
# T, 44 to 55 ps at N = 18 over the corners, where an early one would reach
# the opening at ss. The static phase error and the jitter are read over
# eight settled reference cycles: the four that end at injections 3 to 6,
# before the step, and the four that end at injections 13 to 16, once the
# error is back within 2 ps of its settled level (printed, and flagged when
# it is not). The larger step, outside the window, runs in the model only.
step_injection=7
step_cycles=10
step_ps=20
large_step_margin_ps=20
settled_before="3 6"
settled_after="13 16"
settled_tolerance_ps=2

# Run from lock with the doubled wire load: no step, and the eight settled
# cycles are those that end at injections 9 to 16. In the split run the
# offset of the injected period settles by about 0.5 a cycle at N = 18 and
# 0.65 at N = 10, where the release step leaves it 4.6 to 6.2 ps from its
# settled level at injection 3, so cycles 3 to 10 would read the static
# phase error 1.6 to 2.2 ps low. Over injections 9 to 16 the mean lies
# within 0.2 ps. At 0.3 fF the errors at N = 18 settled by injection 3 at
# tt but spread 2.2 ps over injections 3 to 10 at ff, so both ratios read
# injections 9 to 16. The errors over the span are printed, and flagged when
# they spread wider than wire_tolerance_ps.
settled_wire="9 16"
wire_tolerance_ps=0.5

# Carry run: the pump off, vctrl at the fitted lock point, and the reference
# stepped step_ps late at injection carry_injection. The errors of
# injections 1 to 3 settle the release step of up to 18 ps by c^2, under
# 0.03 ps, but other settling of up to 1.2 ps remains between the second and
# third (design notes, 2.88). The carry is the share of the step that the
# next injection keeps.
carry_injection=4

# Whole close: the run goes on for this many reference cycles past the lock
# time of the model's settling run, once and a half
close_extra_cycles=10

[ -x "$measure" ] || { echo "loop: $measure is not built" >&2; exit 2; }
[ -x "$model" ] || { echo "loop: $model is not built" >&2; exit 2; }
[ -f "$root/benches/close.sh" ] || { echo "loop: benches/close.sh is missing" >&2; exit 2; }
bench=loop
source "$root/benches/common.sh"
source "$root/benches/tables.sh"
cd "$dir"
spice_init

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
# Bias at this corner
# ==============================================================================
# The pump reference takes 55 to 100 ns to settle after pd falls, which the
# whole top level cannot afford at a 1 ps step. The bias block therefore runs
# alone from a supply ramp until it has settled, with diodes as the pump's and
# the line's inputs, and its slow nodes seed the loop's operating point. The
# run ends 1 ns before a rising reference edge, in the phase where the loop
# run starts.

slow_nodes="biasn biasp regulated gate gatemid gateout"

{
    echo "* bias at $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param cwire=$cwire"
    echo ".options method=trap"
    supplies 1n
    drivers
    echo "xbias vdd 0 ref pd icp iline vmid bias"
    echo "Nicpload icp icp 0 0 nmos_lvt l=20n nfin=8"
    echo "viline iline ilineload 0"
    echo "Nilineload ilineload ilineload 0 0 nmos_lvt l=20n nfin=4"
    echo "vpdin pdin 0 pwl(0 0 1n {vdd} 3n {vdd} 3.05n 0)"
    echo "xdpd drive 0 pdin pd driver"
    echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    echo "xdref drive 0 refin ref driver"
    echo ".save v(vdd) v(vmid) $(for node in $slow_nodes; do printf 'v(xbias.%s) ' "$node"; done) @n.xbias.nout2[ids] i(viline)"
    echo ".tran 1p $(( settle_cycles * 4 ))n 0 5p uic"
    cat <<EOF
.control
run
let icp = abs(@n.xbias.nout2[ids])
let tend = time[length(time) - 1]
let late = tend - 40e-9
let early = late - 40e-9
meas tran icp_late avg icp from=\$&late to=\$&tend
meas tran icp_early avg icp from=\$&early to=\$&late
meas tran iline_late avg i(viline) from=\$&late to=\$&tend
meas tran vmid_late avg v(vmid) from=\$&late to=\$&tend
set wr_vecnames
wrdata bias.dat $(for node in $slow_nodes; do printf 'v(xbias.%s) ' "$node"; done)
let drift = abs(icp_late - icp_early)/icp_late*100
echo "settled: \$&icp_late \$&drift \$&iline_late \$&vmid_late"
.endc
.end
EOF
} > bias.sp

child_cpu
bias_begin=$cpu_now
simulate bias bias.dat "the bias run"
child_cpu
bias_cpu=$(awk -v begin="$bias_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

# icp over its last 40 ns, and its change from the 40 ns before, which must
# stay below 0.1% for the bias to count as settled. iline feeds the model's
# line table, icp the model's pump table, and vmid is the preset's level.
awk '$1 == "settled:" { found = 1
        printf "bias_icp_ua = %.4f\nbias_drift_pct = %.4f\nbias_iline_ua = %.4f\nbias_vmid_v = %.5f\n", $2 * 1e6, $3, $4 * 1e6, $5
        if (!($3 < 0.1)) { print "loop: the bias run has not settled" > "/dev/stderr"; exit 1 }
        if (!($4 > 0)) { print "loop: the bias run gave no iline" > "/dev/stderr"; exit 1 }
        if (!($5 > 0)) { print "loop: the bias run gave no vmid" > "/dev/stderr"; exit 1 } }
     END { if (!found) { print "loop: the bias run printed no icp" > "/dev/stderr"; exit 1 } }' bias.log > bias.out
cat bias.out
iline=$(awk '$1 == "bias_iline_ua" { print $3 * 1e-6 }' bias.out)
icp=$(awk '$1 == "bias_icp_ua" { print $3 * 1e-6 }' bias.out)
vmid=$(awk '$1 == "bias_vmid_v" { print $3 }' bias.out)

# Preset of the loop capacitor at this corner: the model's time constant and
# the step that the switch leaves on vctrl as it opens
table_preset
cat preset.out
preset_tau=$(awk '$1 == "preset_tau_s" { print $3 }' preset.out)
preset_step=$(awk '$1 == "preset_step_mv" { print $3 }' preset.out)

# .ic lines for the slow nodes from the last row of the bias run
seed=$(awk -v nodes="$slow_nodes" 'END {
    n = split(nodes, name, " ")
    for (k = 1; k <= n; ++k) printf ".ic v(xtop.xbias.%s)=%s\n", name[k], $(2*k) }' bias.dat)

# ==============================================================================
# Controller's close
# ==============================================================================
# The controller searches with preset holding vctrl at vmid, so its Icarus run
# takes the line alone at vdd/2 in every band, loaded as in the model's tables
# and counting at N = 18, which both ratios share. It gives the searched band
# and every pin change of the close.

vmid_line() {
    levels=$(awk -v v="$supply" 'BEGIN { printf "%.4f", v / 2 }')
    table_generic
    cp line.generic line.estimate
    table_line_start
    local code
    for code in $(seq 0 15); do table_band "$code" "$iline"; done
    { echo "# line alone at vdd/2 at $SIGNOFF_CORNER: band, period (s)"
      awk 'NR > 2 { print $1, $3 }' line.tab; } > vmid.txt
}

controller_close() {
    bash "$root/benches/close.sh" ../search/vmid.txt "$ratio" > close.txt 2> close.err \
        || { cat close.err >&2; echo "loop: the controller's close failed at N = $ratio" >&2; exit 1; }
    band=$(awk '$1 == "band_searched" { print $3 }' close.txt)
    close_ps=$(awk '$1 == "close_ps" { print $3 }' close.txt)
    pump_ps=$(awk '$1 == "pump_en_ps" { print $3 }' close.txt)
    [ -n "$band" ] && [ -n "$close_ps" ] && [ -n "$pump_ps" ] \
        || { echo "loop: the close at N = $ratio gave no band, close or pump_en time" >&2; exit 1; }
    pump_time=$(awk -v p="$pump_ps" -v c="$close_ps" -v d="$deck_close" -v l="$launch" \
        'BEGIN { printf "%.6g", (p - c) * 1e-12 + d + l }')
}

# Driver inputs that replay the pins of close.txt, the close on deck_close and
# each change a launch delay after its edge. Levels before the deck's start
# are its initial ones. timeline_pins [PIN=LEVEL ...] holds the pins named.
timeline_pins() {
    awk -v closing="$close_ps" -v deck="$deck_close" -v launch="$launch" -v holds="$*" '
        BEGIN {
            n = split("pd rst preset inj pump_en r0 r1 r2 band0 band1 band2 band3", pin, " ")
            count = split(holds, hold, " ")
            for (k = 1; k <= count; ++k) { split(hold[k], part, "="); held[part[1]] = part[2] } }
        $1 == "pins" {
            t = ($2 - closing) * 1e-12 + deck + launch
            level["pd"] = $3; level["rst"] = $4; level["preset"] = $5
            level["inj"] = $6; level["pump_en"] = $7
            for (b = 0; b < 3; ++b) level["r" b] = int($8 / 2 ^ b) % 2
            for (b = 0; b < 4; ++b) level["band" b] = int($9 / 2 ^ b) % 2
            for (k = 1; k <= n; ++k) {
                name = pin[k]
                if (name in held) level[name] = held[name]
                if (t <= 0 || !(name in last)) { first[name] = level[name]; last[name] = level[name]; continue }
                if (level[name] != last[name]) {
                    wave[name] = wave[name] sprintf(" %.6g %s %.6g %s", t, last[name] ? "{vdd}" : 0,
                                                    t + 50e-12, level[name] ? "{vdd}" : 0)
                    last[name] = level[name] } } }
        END {
            if (!(1 in pin) || !("pd" in first)) { print "loop: close.txt has no pins lines" > "/dev/stderr"; exit 1 }
            for (k = 1; k <= n; ++k) {
                name = pin[k]
                printf "v%sin %sin 0 pwl(0 %s%s)\n", name, name, first[name] ? "{vdd}" : 0, wave[name]
                printf "xd%s drive 0 %sin %s driver\n", name, name, name } }' close.txt
}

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
    timeline_pins "$@"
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
        local warm=$(( nominal + offset ))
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
    vlock=$("$model" gain --line line_fit.tab --pump pump.tab --vdd "$supply" --cloop 1e-12 --leakage 0 \
                --ratio "$ratio" --band "$band" | awk '$1 == "vctrl_lock_v" { print $3 }')
    [ -n "$vlock" ] || { echo "loop: the fitted line has no lock point at N = $ratio" >&2; exit 1; }
    printf "band_searched = %s\nvctrl_table_lock_v = %s\nline_fit = %s\nvctrl_start_v = %s\n" \
        "$band" "$vtable" "$fit" "$vlock" > fit.txt
}

# ---- Loop run -----------------------------------------------------------------

loop_deck() {
    local step=$1
    shift
    {
        loop_circuit "$@"
        echo ".include start.inc"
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

# Runs the loop to run_stop and measures it: run_loop PRESET_HZ
# "PELMEAS OPTIONS" [PIN=LEVEL ...]
run_loop() {
    local preset_hz=$1 options=$2
    shift 2
    child_cpu
    local begin=$cpu_now
    spice_steps loop_deck loop "$run_stop" "the loop run" "$@"
    child_cpu
    loop_cpu=$(awk -v begin="$begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

    "$measure" loop loop.dat --ratio "$ratio" --vdd "$supply" --close "$pump_time" \
        --release "$(awk -v d="$deck_close" -v l="$launch" 'BEGIN { print d + l }')" \
        --preset-freq "$preset_hz" $options --errors errors.dat > figures.txt \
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

# Run from lock: the fitted line's lock point, with preset held low because
# vctrl starts there and not at vmid, and the step. The run stops half a
# nanosecond after its last injection, as the carry run does.
split_run() {
    local injections=$(( step_injection + step_cycles - 1 ))
    step_edge=$(injection_time "$step_injection")
    run_stop=$(awk -v e="$(injection_time "$injections")" 'BEGIN { printf "%.6g", e + 0.5e-9 }')
    reference_step=$step_injection
    run_loop "$(awk -v n="$ratio" -v f="$reference_hz" 'BEGIN { print n * f }')" \
        "--settled $(settled_spans "$settled_before" "$settled_after")" preset=0
    reference_step=""
}

# Run from lock with the doubled wire load, as the split run but without the
# step, and the spread of its errors over the settled cycles
wire_run() {
    local first last
    read -r first last <<< "$settled_wire"
    run_stop=$(awk -v e="$(injection_time "$last")" 'BEGIN { printf "%.6g", e + 0.5e-9 }')
    run_loop "$(awk -v n="$ratio" -v f="$reference_hz" 'BEGIN { print n * f }')" \
        "--settled $(settled_spans "$settled_wire")" preset=0

    awk -v d="$deck_close" -v t="$reference_period" -v first="$first" -v last="$last" \
        -v tolerance="$wire_tolerance_ps" '
        FNR > 1 { k = int(($1 - d) / t + 0.5); error[k] = $2 * 1e12 }
        END {
            for (k = first; k <= last; ++k) {
                if (!(k in error)) { printf "loop: no error at injection %d\n", k > "/dev/stderr"; exit 1 }
                if (k == first || error[k] < low) low = error[k]
                if (k == first || error[k] > high) high = error[k] }
            printf "settled_first_error_ps = %.3f\nsettled_last_error_ps = %.3f\n", error[first], error[last]
            printf "settled_spread_ps = %.3f\n", high - low
            if (high - low > tolerance)
                printf "loop: the errors of injections %d to %d spread over %.2f ps, over %s ps\n",
                    first, last, high - low, tolerance > "/dev/stderr" }' errors.dat >> figures.txt \
        || { echo "loop: the run at N = $ratio lacks errors over the settled cycles" >&2; exit 1; }
}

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

# Whole close: vctrl at the bias's vmid with preset on, every pin as the
# controller drives it, and a stop past the model's lock time
close_run() {
    local lock_ns
    lock_ns=$(awk '$1 == "lock_ns" { print $3 }' settle.txt)
    run_stop=$(awk -v d="$deck_close" -v lock="$lock_ns" -v t="$reference_period" -v extra="$close_extra_cycles" \
        'BEGIN { cycles = int(1.5 * lock * 1e-9 / t + 0.999) + extra; printf "%.6g", d + cycles * t + 1e-9 }')
    clock_gate=shut
    starting_point "$vmid"
    clock_gate=flag
    run_loop "$(awk -v n="$ratio" -v t="$reference_period" -v e="$(awk '$1 == "first_error_ps" { print $3 }' settle.txt)" \
        'BEGIN { print n / (t + e * 1e-12) }')" ""
    awk 'NR == 1 || NR % 20 == 2 { print $1, $9 }' loop.dat > vctrl.dat
    clock_gate=open

    # Tile clock off from the close to the first rising edge of clk_out
    awk -v closing="$deck_close" -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
        NR == 1 { for (k = 1; k <= NF; ++k) if ($k == "clk_out") column = k; next }
        column && $1 > closing && last != "" && last < half && $column >= half {
            printf "clock_off_ns = %.3f\n", (time + (half - last) / ($column - last) * ($1 - time) - closing) * 1e9
            found = 1; exit }
        column { time = $1; last = $column }
        END { if (!found) { print "loop: clk_out never rose after the close" > "/dev/stderr"; exit 1 } }' \
        loop.dat >> figures.txt || exit 1
}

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
# and pelmeas fit takes the ten after it with the two before, because at
# N = 10 the release step of the run from lock has not quite died out at the
# step: it fits G and c with the settled level's offset from base, and its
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

# ==============================================================================
# Each ratio
# ==============================================================================
# Each ratio runs in a folder of its own, side by side with the other. Its
# figures carry the suffix _nN. The settling run's figures carry settle_ and
# the transistor run's lock and first error inlock_ in the split run.

# CPU of one stage into stages.txt: stage LABEL FUNCTION [ARGUMENTS]
stage() {
    local stage_label=$1 stage_begin
    shift
    child_cpu
    stage_begin=$cpu_now
    "$@"
    child_cpu
    awk -v label="$stage_label" -v begin="$stage_begin" -v now="$cpu_now" \
        'BEGIN { printf "cpu_%s_s = %.0f\n", label, now - begin }' >> stages.txt
}

one_ratio() {
    : > stages.txt
    stage controller_close controller_close
    stage band_line band_line
    stage starting_point starting_point "$vtable" preset=0
    stage free_run fit_line
    if [ "$mode" = split ]; then
        start_at_lock
        stage carry carry_run
        stage transistor_run split_run
        stage model_tables model_tables
        stage model model_runs
    elif [ "$mode" = wire2x ]; then
        start_at_lock
        stage transistor_run wire_run
    else
        start_at_lock
        stage carry carry_run
        table_leakage "$icp" "0.30 0.35 0.40"
        common=(--line line_fit.tab --pump pump.tab --vdd "$supply"
                --cloop "$(awk '$1 == "cloop_f" { print $3 }' leakage.out)"
                --leakage "$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)"
                --ratio "$ratio" --band "$band" --preset-tau "$preset_tau" --carry "$carry_bench")
        stage model settling_run
        stage transistor_run close_run
    fi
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

rm -rf n[0-9]* search
mkdir -p search
cp .spiceinit search/
child_cpu
vmid_begin=$cpu_now
( cd search && ratio=18 && vmid_line )
child_cpu
vmid_cpu=$(awk -v begin="$vmid_begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')

declare -A job
for ratio in $ratios; do
    mkdir -p "n$ratio"
    cp .spiceinit "n$ratio/"
    ( cd "n$ratio" && one_ratio ) &
    job[$ratio]=$!
done
for ratio in $ratios; do
    wait "${job[$ratio]}" || { echo "loop: the run at N = $ratio failed" >&2; exit 1; }
done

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

if [ "$mode" = split ]; then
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
fi

# Figures of each ratio
echo "cpu_bias_run_s = $bias_cpu"
echo "cpu_vmid_line_s = $vmid_cpu"
for ratio in $ratios; do
    suffix=_n$ratio
    awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/fit.txt" "n$ratio/stages.txt"
    if [ "$mode" = split ]; then
        awk -v s="$suffix" '$1 == "start_error_ps" || $1 == "lock_ns" || $1 == "locked" || $1 == "cycles" {
                $1 = "inlock_" $1 } { $1 = $1 s; print }' "n$ratio/figures.txt"
        awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/carry.txt" "n$ratio/model.txt" "n$ratio/window.txt"
    else
        awk -v s="$suffix" '{ $1 = $1 s; print }' "n$ratio/figures.txt"
    fi
    [ "$mode" = wire2x ] || awk -v s="$suffix" '$1 != "events" && $1 != "cpu_s" && $1 !~ /^error_ps_/ {
            $1 = "settle_" $1 s; print }' "n$ratio/settle.txt"
done

cd "n${ratios%% *}"
# Devices of the run, from ngspice's inventory of the flat circuit
awk '/^Circuit Inventory/ { listing = 1; next }
     listing && NF == 0 && count > 0 { listing = 0 }
     listing && /^[A-Za-z0-9_]+: [0-9]+$/ { split($0, part, ": "); count += part[2]
         if (part[1] ~ /^bsimcmg/) transistors += part[2] }
     END { if (!(transistors > 0)) { print "loop: no device inventory in loop.log" > "/dev/stderr"; exit 1 }
           printf "devices = %d\ntransistors = %d\n", count, transistors }' loop.log
cd ..

# Worst of the ratios: worst FILE NAME max|min [PRINTED]. A ratio that
# printed no such figure leaves the worst unprinted.
worst() {
    local file=$1 name=$2 pick=$3 printed=${4:-$2} ratio value all=""
    for ratio in $ratios; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "n$ratio/$file")
        if [ -z "$value" ]; then
            echo "loop: N = $ratio printed no $name" >&2
            return 0
        fi
        all="$all $value"
    done
    awk -v name="$printed" -v pick="$pick" -v all="$all" 'BEGIN {
        n = split(all, value, " "); best = value[1]
        for (k = 2; k <= n; ++k)
            if ((pick == "max" && value[k] > best) || (pick == "min" && value[k] < best)) best = value[k]
        printf "%s = %s\n", name, best }'
}

if [ "$mode" = split ] || [ "$mode" = wire2x ]; then
    # The rows of the transistors come from the run from lock
    worst figures.txt spe_ps max
    worst figures.txt dj_pp_ps max
fi
if [ "$mode" = split ]; then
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
    worst model.txt model_error_pct max
    worst model.txt model_gain_error_pct max
    awk '$1 == "power_mw" { print }' n18/figures.txt
fi

child_cpu
echo "cpu_s = ${cpu_now%.*}"
