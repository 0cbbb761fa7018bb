#!/usr/bin/env bash
# ==============================================================================
# pump_mc.sh    Pump bench over 32 fixed mismatch seeds
# ==============================================================================
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
temperature=${SIGNOFF_TEMP:?}
measure=$root/build/bin/pelmeas
deck=$root/benches/pump.sp
bench=pump_mc

sigma_one_fin_mv=10
reference_hz=250e6
seeds="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32"

[ -x "$measure" ] || { echo "$bench: $measure is not built" >&2; exit 2; }
source "$root/benches/common.sh"
source "$root/benches/deck.sh"
spice_ready "$dir"
cd "$dir"

# ==============================================================================
# Deck
# ==============================================================================
# The pump bench's own deck at its own 0.15 fF, with the bias cell in place
# of its ideal 10 uA on icp, so that the bias's devices carry draws too.
#
# The bias runs at DC as a whole cell. Its switched capacitor draws an
# average of f_ref Cref v(regulated) from the regulated node, so it is
# replaced there by a resistor of 1/(f_ref Cref), with ref held low: the
# discharge switch then holds Cref empty and the charge switches are off.
# This keeps the amplifier's offset, the source and output copies and the
# line reference that biases the amplifier, at a few seconds a seed, where
# a transient of the bias takes about 50 s. At tt the DC bias gives icp =
# 10.04 uA against the 10.08 uA of the bias transient in the model bench.
# The bias's iline output feeds a copy of the line's 4-fin input diode.
#
# The bias stays in the sweeps, and each seed's sweeps start from its own
# solution at their first point, vctrl = 0.25 V, with up and with down
# steered to vctrl, given to every node as nodesets. A first deck finds both
# by sweeping vctrl down from the deck's 0.35 V, where it starts from the
# nominal cells' solution. Each nodeset takes the value of the side that
# up_on and dn_on select, so the deck's own change of side selects it too. With an ideal
# source set to each seed's icp, with the deck's own nodesets, or with
# nodesets from 0.35 V, the first point of a sweep found no operating point
# at ff for some seeds (design notes, 2.82).

cref=$(awk '
    tolower($1) == ".subckt" && tolower($2) == "bias" { inside = 1; next }
    inside && tolower($1) == ".ends" { inside = 0 }
    inside && tolower($1) == "cref" { print $4; found++ }
    END { exit found != 1 }' "$netlist") \
    || { echo "$bench: the netlist's bias cell holds no single Cref" >&2; exit 1; }
cref=${cref#\{}
cref=${cref%\}}

feed=$(cat <<EOF
xbias vdd 0 ref pd icpb iline vmidb bias
vicpm icpb icp 0
xref vdrv 0 0 ref drv
xpd vdrv 0 0 pd drv
rswitched xbias.regulated 0 {1/($reference_hz*($cref))}
viline iline ilineload 0
niline ilineload ilineload 0 0 nmos_lvt l=20n nfin=4
cw_icpb icpb 0 {cwire}
cw_ref ref 0 {cwire}
cw_pd pd 0 {cwire}
cw_iline iline 0 {cwire}
cw_vmidb vmidb 0 {cwire}
EOF
)

deck_body "$deck" "" | awk -v feed="$feed" -v name="$bench" '
    /^[Ii][Ii][Cc][Pp][ \t]/ {
        if ($2 != "0" || $3 != "icp" || NF != 4) ++wrong
        print feed
        ++sources
        next
    }
    tolower($1) == ".control" { ++controls }
    { print }
    END {
        if (sources != 1 || wrong || controls != 1) {
            print name ": the pump deck must hold one source Iicp from 0 to icp and one .control" > "/dev/stderr"
            exit 1
        }
    }' > body.sp

# The first deck sweeps each side from 0.35 to 0.25 V and writes every
# vector, and reads icp through the ammeter.
awk '
    tolower($1) == ".control" { exit }
    { print }
    END {
        print ".control"
        print "set wr_vecnames"
        print "set wr_singlescale"
        print "dc Vctl 0.35 0.25 -0.01"
        print "wrdata point_up.dat all"
        print "let icp_branch = i(vicpm)"
        print "let mc_icp_ua = 1e6*icp_branch[0]"
        print "print mc_icp_ua"
        print "alterparam up_on=0"
        print "alterparam dn_on=1"
        print "reset"
        print "dc Vctl 0.35 0.25 -0.01"
        print "wrdata point_down.dat all"
        print ".endc"
    }' body.sp > point_body.sp

# ==============================================================================
# Runs
# ==============================================================================

figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$1")
    [ -n "$value" ] || { echo "$bench: $1 holds no $2" >&2; exit 1; }
    echo "$value"
}

# Nodesets of every node on both sides from one row of the two sweeps to
# 0.25 V, the first (0.35 V) or the last (0.25 V): nodesets RUN ROW. Nodes
# held by sources, the sweep and the branch currents take none.
nodesets() {
    awk -v row="$2" '
        FNR == 1 { side = (FILENAME ~ /down/); for (k = 1; k <= NF; ++k) name[side, k] = $k; width[side] = NF; next }
        row == "last" || !rows[side] { for (k = 1; k <= NF; ++k) value[side, k] = $k }
        { rows[side]++ }
        END {
            target = (row == "last" ? 0.25 : 0.35)
            if (width[0] != width[1] || !rows[0] || !rows[1]) exit 1
            if (value[0, 1] - target > 1e-4 || target - value[0, 1] > 1e-4) exit 1
            if (value[1, 1] - target > 1e-4 || target - value[1, 1] > 1e-4) exit 1
            for (k = 1; k <= width[0]; ++k) {
                node = name[0, k]
                if (node != name[1, k]) exit 1
                if (node ~ /#|^v-sweep$|^(vdd|vdrv|vmid|vctrl|sup|supb|sdn|sdnb)$/) continue
                printf "%s v(%s)={up_on*%s+dn_on*%s}", (n++ % 4 ? "" : (n > 1 ? "\n" : "") ".nodeset"), node, value[0, k], value[1, k]
            }
            if (n < 100) exit 1
            print ""
        }' "$1/point_up.dat" "$1/point_down.dat" \
        || { echo "$bench: the sweeps to 0.25 V in $1 do not give every node on both sides" >&2; exit 1; }
}

# RUN/FILE from BODY, with its .nodeset line replaced by the lines of
# NODESETS where given: deck_with TITLE RUN BODY NODESETS FILE
deck_with() {
    {
        echo "$1"
        echo ".include $header"
        echo ".include $dir/$2/cells.spice"
        awk -v points="$4" '
            tolower($1) == ".nodeset" { if (points == "") print; else while ((getline line < points) > 0) print line; next }
            { print }' "$3"
        echo ".end"
    } > "$2/$5"
}

# Both decks of one run on RUN/cells.spice, the first starting from the
# nodesets in START (none: the deck's own): one_run RUN START
one_run() {
    local run=$1 start=$2
    deck_with "pump_mc sweeps to 0.25 V in $run" "$run" point_body.sp "$start" point.sp
    (cd "$run" && stdbuf -oL ngspice -b point.sp > point.log 2>&1) \
        || { echo "$bench: ngspice failed on the sweeps to 0.25 V in $run, see $run/point.log" >&2; exit 1; }
    check_log "$run/point.log" "$temperature" point
    nodesets "$run" last > "$run/point.nodeset"
    stage point

    deck_with "$(head -n 1 "$deck")" "$run" body.sp "$run/point.nodeset" run.sp
    (cd "$run" && stdbuf -oL ngspice -b run.sp > run.log 2>&1) \
        || { echo "$bench: ngspice failed in $run, see $run/run.log" >&2; exit 1; }
    check_log "$run/run.log" "$temperature"
    "$measure" pump "$run/pump.dat" > "$run/post.log" 2>&1 \
        || { cat "$run/post.log" >&2; echo "$bench: the pump figures of $run failed" >&2; exit 1; }
    stage sweep
}

# CPU of each stage, summed over the runs
point_cpu=0
sweep_cpu=0
nominal_cpu=0
child_cpu
stage_start=$cpu_now
stage() {
    child_cpu
    local spent
    spent=$(awk -v now="$cpu_now" -v start="$stage_start" 'BEGIN { printf "%.3f", now - start }')
    stage_start=$cpu_now
    case $1 in
        point)   point_cpu=$(awk -v a="$point_cpu" -v b="$spent" 'BEGIN { printf "%.3f", a + b }') ;;
        sweep)   sweep_cpu=$(awk -v a="$sweep_cpu" -v b="$spent" 'BEGIN { printf "%.3f", a + b }') ;;
    esac
}

# ==============================================================================
# Nominal run
# ==============================================================================
# The undrawn cells, from the deck's own nodesets. Their solutions at
# 0.35 V start every seed's sweeps to 0.25 V, which then converge without
# gmin stepping, and their figures show what the bias alone moves.

mkdir -p nominal
cp "$netlist" nominal/cells.spice
one_run nominal ""
nodesets nominal first > nominal.nodeset
nominal_cpu=$(awk -v a="$point_cpu" -v b="$sweep_cpu" 'BEGIN { printf "%.3f", a + b }')
point_cpu=0
sweep_cpu=0

# ==============================================================================
# Seeds
# ==============================================================================
# Each seed draws every device of the pump and bias cells once, in netlist
# order, with a sigma of 10 mV over sqrt(nfin nf). A seed that stops or
# fails ends the bench.

printf '%s\n' "seed mismatch_pct iup_ua idn_ua icp_ua casc_up_margin_mv casc_dn_margin_mv boost_up_margin_mv boost_dn_margin_mv" > mc.dat

for seed in $seeds; do
    run=seed$seed
    mkdir -p "$run"
    "$measure" draw "$netlist" --seed "$seed" --cells pump,bias --sigma-mv "$sigma_one_fin_mv" \
        --out "$run/cells.spice" > "$run/draw.log" 2>&1 \
        || { cat "$run/draw.log" >&2; echo "$bench: draw of seed $seed failed" >&2; exit 1; }
    one_run "$run" "$dir/nominal.nodeset"

    row=$seed
    for name in mismatch_pct iup_ua idn_ua; do
        value=$(figure "$run/post.log" "$name")
        row="$row $value"
    done
    value=$(figure "$run/point.log" mc_icp_ua)
    row="$row $value"
    for name in casc_up_margin_mv casc_dn_margin_mv boost_up_margin_mv boost_dn_margin_mv; do
        value=$(figure "$run/run.log" "$name")
        row="$row $value"
    done
    echo "$row" >> mc.dat
done

# ==============================================================================
# Figures
# ==============================================================================

"$measure" mc mc.dat --runs "$(echo $seeds | wc -w)"
echo "mc_sigma_one_fin_mv = $sigma_one_fin_mv"
devices=$(figure seed1/draw.log drawn_devices)
echo "mc_devices = $devices"
for name in mismatch_pct iup_ua idn_ua; do
    value=$(figure nominal/post.log "$name")
    echo "nominal_$name = $value"
done
value=$(figure nominal/point.log mc_icp_ua)
echo "nominal_icp_ua = $value"
for name in casc_up_margin_mv casc_dn_margin_mv boost_up_margin_mv boost_dn_margin_mv; do
    value=$(figure nominal/run.log "$name")
    echo "nominal_$name = $value"
done
echo "nominal_cpu_s = $nominal_cpu"
echo "point_cpu_s = $point_cpu"
echo "sweep_cpu_s = $sweep_cpu"
child_cpu
echo "cpu_s = $cpu_now"
