#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh    Closed transistor loop at one corner
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
supply=${SIGNOFF_VDD:?}
measure=$root/build/bin/pelmeas

ratios="18 10"
reference=250e6
start_error_ps=60
settle_cycles=100
release=1e-9
close=3e-9
stop=85e-9

# Phase step of the model comparison at N = 18: the reference edge at
# step_edge comes step_ps early, and the run goes on for ten cycles
step_ratio=18
step_ps=30
large_step_ps=60
step_edge=89e-9
step_stop=126e-9

model=$root/build/bin/pelmodel
[ -x "$measure" ] || { echo "loop: $measure is not built" >&2; exit 2; }
[ -x "$model" ] || { echo "loop: $model is not built" >&2; exit 2; }
bench=loop
source "$root/benches/common.sh"
source "$root/benches/tables.sh"
cd "$dir"
spice_init

# ==============================================================================
# Deck parts
# ==============================================================================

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

top() {
    cat <<EOF
.include $header
.include $netlist
.include $root/top/pelmdll.sp
.param cwire=0.15f
.options method=trap
xtop vdd 0 ref r0 r1 r2 band0 band1 band2 band3 inj rst pump_en preset pd clk_out tc hit pelmdll
Cspine clk_out 0 {100f*cscale}
Nhitp hitb hit vdd vdd pmos_lvt l=20n nfin=2
Nhitn hitb hit 0 0 nmos_lvt l=20n nfin=2
Ntcp tcb tc vdd vdd pmos_lvt l=20n nfin=2
Ntcn tcb tc 0 0 nmos_lvt l=20n nfin=2
EOF
    drivers
}

# ==============================================================================
# Line at this corner
# ==============================================================================
# The ring runs free inside the top level with the pump off, while a source
# on vctrl steps it through 0.30, 0.35 and 0.40 V. The supply ramps, and the
# ring starts by itself. rst is high for the first 1.5 ns, so the band
# latches and the inj latch take their inputs, and then falls, so the
# counter counts as it does in the loop: a counter held in reset loads the
# tap differently and left the ring 0.7% slower than in the loop. inj is
# low, so the mux passes the line throughout. Each level holds for 2.4 ns,
# and the first rising edge after its last 1.6 ns with the two periods that
# follow must fit in them, so bands down to 1.9 GHz are read. The run uses
# the loop run's method and step.

line_deck() {
    local band=$1
    {
        echo "* line of band $band at $SIGNOFF_CORNER"
        top
        supplies 0.5n
        band_pins "$band"
        ratio_pins "$ratio"
        pin inj 0
        pin pump_en 0
        pin pd 0
        pin preset 0
        echo "xdref drive 0 low ref driver"
        echo "vrstin rstin 0 pwl(0 0 0.5n {vdd} 1.5n {vdd} 1.55n 0)"
        echo "xdrst drive 0 rstin rst driver"
        echo "vforce xtop.vctrl 0 pwl(0 0.30 4.1n 0.30 4.12n 0.35 6.5n 0.35 6.52n 0.40)"
        echo ".save v(xtop.clk) v(vdd)"
        echo ".tran 1p 8.9n 0 1p uic"
        cat <<'EOF'
.control
run
let half = v(vdd)[length(v(vdd)) - 1]/2
let freq = vector(3)
let level = vector(3)
let start = vector(3)
let start[0] = 2.4e-9
let start[1] = 4.8e-9
let start[2] = 7.2e-9
let k = 0
while k < 3
  let from = start[k]
  let ta = 0
  let tb = 0
  meas tran ta when v(xtop.clk)=$&half rise=1 from=$&from
  meas tran tb when v(xtop.clk)=$&half rise=3 from=$&from
  let stop = from + 1.6e-9
  let freq[k] = 0
  if ta > from and tb > ta and tb < stop
    let freq[k] = 2/(tb - ta)
  end
  let level[k] = 0.30 + 0.05*k
  let k = k + 1
end
let keepfreq = freq
let keeplevel = level
setplot new
let index = vector(3)
setscale index
let freq = tran1.keepfreq
let vctrl = tran1.keeplevel
set wr_vecnames
set wr_singlescale
wrdata band.dat vctrl freq
.endc
.end
EOF
    } > "line$band.sp"
}

# Frequencies of band B at the three vctrl levels, appended to line.rows
measure_band() {
    local band=$1
    [ -f "line$band.sp" ] && return 0
    line_deck "$band"
    rm -f band.dat
    simulate "line$band" band.dat "band $band"
    awk -v band="$band" 'NR > 1 { print band, $2, $3 }' band.dat >> line.rows
    rm -f band.dat
}

mid_frequency() {
    awk -v band="$1" '$1 == band && $2 > 0.349 && $2 < 0.351 { print $3 }' line.rows
}

# Line table of the ratio in this folder, and the band and preset picked
# from it. Band 13 carries 4.5 GHz in the band plan, and its frequency at
# 0.35 V, taken at N = 18, points to the band of each ratio. That band and
# its two neighbours make the ratio's own table, because the counter's ratio
# loads the tap.
line_table() {
    local target guess
    target=$(awk -v n="$ratio" -v f=$reference 'BEGIN { print n * f }')
    guess=$(awk -v f="$band13_hz" -v t="$target" 'BEGIN {
        b = 13 + log(t / f) / log(1.095); b = int(b + 0.5)
        if (b < 1) b = 1; if (b > 14) b = 14; print b }')
    for band in $((guess - 1)) "$guess" $((guess + 1)); do measure_band "$band"; done
    { echo "index band vctrl freq"; awk '{ print NR - 1, $0 }' line.rows; } > line.dat

    pick=$("$measure" pick line.dat --freq "$target" --error-ps "$start_error_ps")
    band=$(awk '$1 == "band" { print $3 }' <<< "$pick")
    vpreset=$(awk '$1 == "vpreset_v" { print $3 }' <<< "$pick")
    preset_frequency=$(awk '$1 == "preset_ghz" { print $3 * 1e9 }' <<< "$pick")
    echo "$pick"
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
    echo ".param cwire=0.15f"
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
    echo ".save v(vdd) $(for node in $slow_nodes; do printf 'v(xbias.%s) ' "$node"; done) @n.xbias.nout2[ids] i(viline)"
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
set wr_vecnames
wrdata bias.dat $(for node in $slow_nodes; do printf 'v(xbias.%s) ' "$node"; done)
let drift = abs(icp_late - icp_early)/icp_late*100
echo "settled: \$&icp_late \$&drift \$&iline_late"
.endc
.end
EOF
} > bias.sp

simulate bias bias.dat "the bias run"

# icp over its last 40 ns, and its change from the 40 ns before, which must
# stay below 0.1% for the bias to count as settled. iline feeds the model's
# line table.
awk '$1 == "settled:" { found = 1
        printf "bias_icp_ua = %.4f\nbias_drift_pct = %.4f\nbias_iline_ua = %.4f\n", $2 * 1e6, $3, $4 * 1e6
        if (!($3 < 0.1)) { print "loop: the bias run has not settled" > "/dev/stderr"; exit 1 }
        if (!($4 > 0)) { print "loop: the bias run gave no iline" > "/dev/stderr"; exit 1 } }
     END { if (!found) { print "loop: the bias run printed no icp" > "/dev/stderr"; exit 1 } }' bias.log > bias.out
cat bias.out
iline=$(awk '$1 == "bias_iline_ua" { print $3 * 1e-6 }' bias.out)

# .ic lines for the slow nodes from the last row of the bias run
seed=$(awk -v nodes="$slow_nodes" 'END {
    n = split(nodes, name, " ")
    for (k = 1; k <= n; ++k) printf ".ic v(xtop.xbias.%s)=%s\n", name[k], $(2*k) }' bias.dat)

# ==============================================================================
# Closed loop
# ==============================================================================
# The run starts from an operating point with the bias's slow nodes held at
# their settled values and vctrl at the preset. rst holds win and ld high, so
# the inj latch is open and the mux passes ref. rst falls 50 ps after the
# rising reference edge at 1 ns, as a flop of the controller clocked by that
# edge launches it, so the ring takes over from that edge. A release at the
# edge itself races it in the mux and leaves a runt on clk. pump_en rises on
# the next falling edge of ref. The first injection is the reference edge at
# 5 ns. At N = 18 the reference edge at step_edge and all after it come
# step_ps early, a switch between two sources while both are low, and the
# run goes on for ten cycles after it.

# Closed-loop deck without its analysis
loop_circuit() {
    echo "* closed loop at $SIGNOFF_CORNER, N = $ratio, band $band"
    top
    supplies 0
    band_pins "$band"
    ratio_pins "$ratio"
    pin inj 1
    pin pd 0
    pin preset 0
    if [ "$ratio" = "$step_ratio" ]; then
        awk -v edge="$step_edge" -v early="$step_ps" 'BEGIN {
            printf "vrefa refa 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)\n"
            printf "vrefb refb 0 pulse(0 {vdd} %.6g 50p 50p 1.95n 4n)\n", 1e-9 - early * 1e-12
            printf "brefin refin 0 v = time < %.6g ? v(refa) : v(refb)\n", edge - 0.5e-9 }'
    else
        echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    fi
    echo "xdref drive 0 refin ref driver"
    echo "vrstin rstin 0 pwl(0 {vdd} 1.05n {vdd} 1.1n 0)"
    echo "xdrst drive 0 rstin rst driver"
    echo "venin enin 0 pwl(0 0 3n 0 3.05n {vdd})"
    echo "xden drive 0 enin pump_en driver"
}

# ---- Starting point -----------------------------------------------------------
# Newton, gmin and source stepping all fail on the whole top level from a
# cold guess, through the pump's stacks. An operating point with a 10 GOhm
# shunt on every node, 35 pA at mid-rail, converges, but at ff it does so
# only from the same circuit's solution at -20 C, and the shunt-free
# operating point does not converge at -40 C even from there. The loop run
# therefore starts from the shunted solution, with every node held at it by
# .ic while ngspice finds the devices' inner nodes, and released at the
# first step. It has no shunt.

# Operating point with a 10 GOhm shunt: start_op NAME TEMP NODESETS [try].
# With try, a run that does not converge returns non-zero instead of
# stopping the bench.
start_op() {
    {
        loop_circuit
        echo ".ic v(xtop.vctrl)=$vpreset"
        echo "$seed"
        [ -n "$2" ] && echo ".temp $2"
        [ -n "$3" ] && echo ".include $3"
        echo ".options rshunt=1e10"
        echo ".tran 1p 1p"
        cat <<EOF
.control
run
set wr_vecnames
set wr_singlescale
wrdata $1.dat all
.endc
.end
EOF
    } > "$1.sp"
    if [ "${4:-}" = try ]; then
        ngspice -b "$1.sp" > "$1.log" 2>&1 && [ -f "$1.dat" ] && [ "$(wc -l < "$1.dat")" -ge 2 ]
        return
    fi
    simulate "$1" "$1.dat" "the starting point at ${2:-$SIGNOFF_TEMP C}"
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

# ---- Loop run -----------------------------------------------------------------

loop_deck() {
    {
        loop_circuit
        echo ".include start.inc"
        echo ".save v(xtop.clk) v(xtop.refpd) v(xtop.fb) v(xtop.win) v(xtop.xline.lo) v(hit) v(xtop.vctrl) i(vsup) @n.xtop.xpump.nicp1[ids]"
        echo ".tran 1p $run_stop 0 1p"
        cat <<'EOF'
.control
run
inventory
let mx = v(xtop.clk)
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
wrdata loop.dat mx refpd fb win lo hit vctrl ivdd icp
.endc
.end
EOF
    } > loop.sp
}

# Starting point, loop run and its figures, in this folder at this ratio
close_loop() {
    # At tt with the window's replica stages the shunted solution stopped at
    # its first time point, while it converged at 15 and 35 C, and from the
    # 35 C solution as nodesets at 25 C. A start that fails is therefore
    # solved again from the solution 10 C warmer.
    local warmer
    if [ "$SIGNOFF_CORNER" = ff ]; then
        start_op warm -20 ""
        node_lines warm .nodeset
        start_op start "" warm.inc
    elif ! start_op start "" "" try; then
        warmer=$(awk '$1 == ".temp" { print $2 + 10 }' "$header")
        [ -n "$warmer" ] || { echo "loop: no .temp in $header" >&2; exit 1; }
        echo "loop: no starting point at N = $ratio; solved again from the solution at $warmer C" >&2
        start_op warm "$warmer" ""
        node_lines warm .nodeset
        start_op start "" warm.inc
    fi
    node_lines start .ic
    run_stop=$stop
    local until=()
    if [ "$ratio" = "$step_ratio" ]; then
        run_stop=$step_stop
        until=(--until "$(awk -v t="$step_edge" 'BEGIN { print t - 1e-9 }')")
    fi
    loop_deck

    child_cpu
    local begin=$cpu_now
    simulate loop loop.dat "the loop run"
    child_cpu
    loop_cpu=$(awk -v begin="$begin" -v now="$cpu_now" 'BEGIN { printf "%.0f", now - begin }')
    reached_end loop.dat "$run_stop" "the run at N = $ratio"

    "$measure" loop loop.dat --ratio "$ratio" --vdd "$supply" --close "$close" \
        --release "$release" --preset-freq "$preset_frequency" "${until[@]}" \
        --errors errors.dat > figures.txt \
        || { echo "loop: pelmeas failed on the run at N = $ratio" >&2; exit 1; }
    echo "loop_cpu_s = $loop_cpu" >> figures.txt
}

# ==============================================================================
# Model beside the transistors
# ==============================================================================
# The model's tables of this corner are measured as the model bench measures
# them, but for the run's own band: the line alone with its loads from 0 to
# vdd with the bias run's iline, and the pump and the vctrl leakage with the
# icp that the pump drew before the close in this run. The model then takes
# the same phase step from lock, and model_error_pct is the largest
# difference of the two responses over ten cycles, over the step. The
# transistor errors are taken from the mean of the four errors before the
# step, so that the static phase error does not count as a difference. The
# larger step, outside the window, is run in the model only and recorded in
# step.txt beside the other. The model's window takes the width and centre
# that the run measured before the step. After a phase step the injection
# takes out the phase, and the pump's charge leaves a frequency error, so the
# second error is -G times the first in both.

model_step() {
    local icp mid leakage cloop common
    icp=$(awk '$1 == "icp_close_ua" { print $3 * 1e-6 }' figures.txt)
    mid=$(mid_frequency "$band")
    [ -n "$icp" ] && [ -n "$mid" ] || { echo "loop: no icp before the close or no band $band at 0.35 V" >&2; exit 1; }

    # The estimate of each level follows the generic shape through this
    # band's period at 0.35 V, 1.3 times longer, which covers the band's
    # slower ends at every corner
    table_levels
    table_generic
    awk -v f="$mid" '{ x = $1 > 0.2 ? $1 - 0.2 : 0
        printf "%s %.4g\n", $1, 1.3 / f * exp(-1.3 * (x - 0.15)) }' line.generic > line.estimate
    table_line_start
    table_band "$band" "$iline"
    table_pump "$icp"
    table_leakage "$icp" "0.30 0.35 0.40"
    leakage=$(awk '$1 == "vctrl_leakage_a" { print $3 }' leakage.out)
    cloop=$(awk '$1 == "cloop_f" { print $3 }' leakage.out)

    # The model's window is the one this run measured
    local width centre
    width=$(awk '$1 == "win_width_frac" { print $3 }' figures.txt)
    centre=$(awk '$1 == "win_centre_frac" { print $3 }' figures.txt)
    [ -n "$width" ] && [ -n "$centre" ] || { echo "loop: the run at N = $ratio measured no window" >&2; exit 1; }
    echo "model_window_width_frac = $width" > window.txt
    echo "model_window_centre_frac = $centre" >> window.txt

    common=(--line line.tab --pump pump.tab --vdd "$supply" --cloop "$cloop" --leakage "$leakage"
            --ratio "$ratio" --band "$band" --kind phase --cycles 10
            --window-width "$width" --window-centre "$centre")
    "$model" step "${common[@]}" --error-ps "$step_ps" > step.out \
        || { echo "loop: pelmodel step failed at N = $ratio" >&2; exit 1; }
    "$model" step "${common[@]}" --error-ps "$large_step_ps" > large.out \
        || { echo "loop: pelmodel step of the larger step failed at N = $ratio" >&2; exit 1; }

    awk -v edge="$step_edge" -v step="$step_ps" -v large="$large_step_ps" '
        FILENAME == "step.out" && $1 ~ /^error_ps_/ { k = substr($1, 10) + 0; model[k] = $3; next }
        FILENAME == "step.out" && $1 == "gain" { gain = $3; next }
        FILENAME == "large.out" && $1 ~ /^error_ps_/ { k = substr($1, 10) + 0; wide[k] = $3; next }
        FILENAME == "errors.dat" && FNR > 1 {
            if ($1 < edge - 0.5e-9) { before[++early] = $2 * 1e12 }
            else if (late < 10) late_error[++late] = $2 * 1e12 }
        END {
            if (early < 4 || late < 10 || !(10 in model) || !(10 in wide)) {
                printf "loop: the step comparison has %d errors before the step, %d after, or no model errors\n",
                    early, late > "/dev/stderr"; exit 1 }
            base = (before[early] + before[early - 1] + before[early - 2] + before[early - 3]) / 4
            print "# phase step of " step " ps at N = 18, errors in ps" > "step.txt"
            print "cycle transistor model difference larger_step_model" > "step.txt"
            for (k = 1; k <= 10; ++k) {
                own = late_error[k] - base; difference = own - model[k]
                if (difference < 0) difference = -difference
                if (difference > worst) { worst = difference; at = k }
                printf "%d %.3f %.3f %.3f %.3f\n", k, own, model[k], difference, wide[k] > "step.txt" }
            printf "step_ps = %s\nstep_base_ps = %.3f\nmodel_error_pct = %.2f\nmodel_error_cycle = %d\n",
                step, base, 100 * worst / step, at
            transistor = -(late_error[2] - base) / (late_error[1] - base)
            printf "gain_model = %.4f\n", gain
            printf "gain_transistor = %.4f\n", transistor
            if (!(gain > 0)) { print "loop: the model gave no loop gain" > "/dev/stderr"; exit 1 }
            difference = transistor - gain
            if (difference < 0) difference = -difference
            printf "model_gain_error_pct = %.2f\n", 100 * difference / gain
            printf "large_step_ps = %s\nlarge_error_ps_2 = %.3f\nlarge_error_ps_10 = %.3f\n",
                large, wide[2], wide[10] }' step.out large.out errors.dat > model.txt
}

# ==============================================================================
# Both ratios
# ==============================================================================
# Each ratio runs in a folder of its own, side by side with the other. Its
# figures carry the suffix _nN, and the rows take the worst of the two: the
# largest static phase error, jitter and lock time, and the smallest start
# error. Power is the specification's at 4.5 GHz, so N = 18.

# Band 13 at N = 18 points to the band of each ratio
rm -rf n[0-9]*
mkdir -p n18
cp .spiceinit n18/
cd n18
ratio=18
measure_band 13
band13_hz=$(mid_frequency 13)
[ -n "$band13_hz" ] || { echo "loop: band 13 gave no frequency at 0.35 V" >&2; exit 1; }
cd ..

declare -A job
for ratio in $ratios; do
    mkdir -p "n$ratio"
    cp .spiceinit "n$ratio/"
    (
        cd "n$ratio"
        line_table > pick.txt
        close_loop
        if [ "$ratio" = "$step_ratio" ]; then model_step; fi
    ) &
    job[$ratio]=$!
done
for ratio in $ratios; do
    wait "${job[$ratio]}" || { echo "loop: the run at N = $ratio failed" >&2; exit 1; }
    awk -v suffix="_n$ratio" '{ $1 = $1 suffix; print }' "n$ratio/pick.txt"
    awk -v suffix="_n$ratio" '{ $1 = $1 suffix; print }' "n$ratio/figures.txt"
done

cd n18
# Devices of the run, from ngspice's inventory of the flat circuit
awk '/^Circuit Inventory/ { listing = 1; next }
     listing && NF == 0 && count > 0 { listing = 0 }
     listing && /^[A-Za-z0-9_]+: [0-9]+$/ { split($0, part, ": "); count += part[2]
         if (part[1] ~ /^bsimcmg/) transistors += part[2] }
     END { if (!(transistors > 0)) { print "loop: no device inventory in loop.log" > "/dev/stderr"; exit 1 }
           printf "devices = %d\ntransistors = %d\n", count, transistors }' loop.log
cd ..

worst() {
    local name=$1 pick=$2 ratio value all=""
    for ratio in $ratios; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "n$ratio/figures.txt")
        if [ -z "$value" ]; then
            echo "loop: N = $ratio printed no $name" >&2
            return 0
        fi
        all="$all $value"
    done
    awk -v name="$name" -v pick="$pick" -v all="$all" 'BEGIN {
        n = split(all, value, " "); best = value[1]
        for (k = 2; k <= n; ++k)
            if ((pick == "max" && value[k] > best) || (pick == "min" && value[k] < best)) best = value[k]
        printf "%s = %s\n", name, best }'
}

worst spe_ps max
worst dj_pp_ps max
worst lock_ns max
worst start_error_ps min
awk '$1 == "power_mw" { print }' n18/figures.txt
cat "n$step_ratio/model.txt" "n$step_ratio/window.txt"

child_cpu
echo "cpu_s = ${cpu_now%.*}"
