# ------------------------------------------------------------------------------
# tables.sh    Line, pump and vctrl tables for the loop model
# ------------------------------------------------------------------------------
# Sourced after common.sh by the model and loop benches, in the bench's run
# folder. The bench sets header, netlist, supply, ratio (the counter's, for
# the line's load) and bench, and calls table_levels first.

# vctrl levels of every table, 0 to vdd in 50 mV steps with vdd itself last,
# into levels
table_levels() {
    levels=$(awk -v vdd="$supply" 'BEGIN {
        for (k = 0; k * 0.05 < vdd - 1e-6; ++k) printf "%.3f ", k * 0.05
        printf "%.4f\n", vdd }')
}

table_head() {
    echo "* $1 at $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param cwire=$cwire"
    echo ".options method=trap"
    drivers
}

# Pump at its working point, with icp from a source: pump_part ICP
pump_part() {
    echo "vmid vmid 0 {vdd/2}"
    echo "Iicp 0 icp $1"
    cat <<'EOF'
xpump vdd 0 up upb dn dnb icp vmid vctrl pump
Cw_icp icp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
.nodeset v(icp)=0.28 v(xpump.vbp)={vdd-0.30} v(xpump.vgp)={vdd-0.30}
+ v(xpump.xup)={vdd-0.08} v(xpump.xmp)={vdd-0.08} v(xpump.gup)={vdd-0.25}
+ v(xpump.gmp)={vdd-0.25} v(xpump.sup)={vdd-0.45} v(xpump.xdn)=0.09
+ v(xpump.xmn)=0.09 v(xpump.gdn)=0.29 v(xpump.gmn)=0.29 v(xpump.sdn)=0.45
EOF
}

# ==============================================================================
# Line table
# ==============================================================================
# One transient a band. The ring runs free with inj low, the supply ramps
# and the ring starts by itself with vctrl at vdd, and a source then steps
# vctrl down through every level in 20 ps. ld is held high, so the band
# latches follow their pins. The ring carries the loads that time its
# nodes: the counter on tap, counting at the bench's ratio as in the loop,
# and the buffer with the spine on clk. The PFD and the controller's hit
# input are left out, because fb, refpd and hit are driven by gates whose
# inputs alone load the ring. iline is a source at the bias run's settled
# value, into the line's own input diode, as the bias's cascoded output
# would drive it.
#
# Each level lasts 150 ps plus 1.6 periods of an estimate. Its period is the
# mean of the whole periods between like crossings of half the supply, both
# rising and falling, that start 150 ps plus 0.1 estimated periods after the
# step and end inside the level. From 150 ps after a step above 0.2 V the
# period stays within about 0.3% of its settled value, which it reaches
# after about 1 ns (band 11 at tt). A window of 1.5 estimated periods holds
# three crossings while the estimate is no shorter than the period, which
# the band below ensures. A level with fewer than three crossings is run
# again with every level 1.6 times longer, at most twice, and one that then
# shows no crossing at all counts as a stopped ring (period 0).
#
# Below 0.2 V the levels are 0.1 V apart, and above 0.6 V only vdd is
# taken, where the vctrl converter saturates. A straight line across each
# dropped level stays within 2% of its period at tt, and the loop goes there
# only on a loss of reference or in acquisition. Note that below about
# 0.15 V the converter settles over several nanoseconds, so the periods
# there depend on the time spent at each level.
#
# The largest step is a 75th of the band's shortest estimated period, but
# never over 4 ps: at 8 ps and more every run stopped on a time step too
# small in the supply ramp or the first cycles. A fiftieth was too coarse
# for the loop's bandwidth, which takes the slope between levels. Band 11 at
# tt came out 0.5 to 0.6% slow at 0.35 and 0.40 V with a 4 ps step against
# a 1.33 ps run, and 0.2 to 0.3% slow at 2.67 ps. A run that still stops is
# run again with the step cut by a fifth, at most three times.

table_line_deck() {
    local band=$1 stop=$2 step=$3 source=$4 iline=$5
    {
        table_head "line of band $band"
        echo "vsup vdd 0 pwl(0 0 0.2n {vdd})"
        echo "vdrive drive 0 pwl(0 0 0.2n {vdd})"
        band_pins "$band"
        ratio_pins "$ratio"
        pin ld 1
        pin inj 0
        pin ref 0
        pin rst 0
        pin clk_en 1
        echo "Iiline vdd iline pwl(0 0 0.2n $iline)"
        echo "vforce vctrl 0 pwl($source)"
        cat <<'EOF'
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit tap line
xcnt vdd 0 tap r0 r1 r2 rst win ldc tc counter
xbuf vdd 0 clk clk_en spine buffer
Cspine spine 0 {100f*cscale}
Cw_iline iline 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_refpd refpd 0 {cwire}
Cw_hit hit 0 {cwire}
Cw_win win 0 {cwire}
Cw_ldc ldc 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_tc tc 0 {cwire}
.save v(clk)
EOF
        echo ".tran 1p $stop 0 $step uic"
        cat <<'EOF'
.control
run
set wr_vecnames
set wr_singlescale
wrdata clk.dat v(clk)
.endc
.end
EOF
    } > "table$band.sp"
}

# Schedule of one band from its estimates (level estimate, ascending) into
# line.plan (level from end), the vctrl source into line.pwl, and the stop
# time and step into line.run: table_plan SCALE
table_plan() {
    awk -v scale="$1" '
        { n++; level[n] = $1; estimate[n] = $2; if (n == 1 || $2 < shortest) shortest = $2 }
        END {
            t = 0.6e-9; source = sprintf("0 0 0.2n %s", level[n])
            for (k = n; k >= 1; --k) {
                if (k < n) { source = source sprintf(" %.6g %s", t, level[k + 1])
                             source = source sprintf(" %.6g %s", t + 20e-12, level[k]) }
                from = t + 150e-12 + 0.1 * scale * estimate[k]
                end = from + 1.5 * scale * estimate[k]
                printf "%s %.6g %.6g\n", level[k], from, end > "line.plan"
                t = end }
            step = shortest / 75
            if (step > 4e-12) step = 4e-12
            print source > "line.pwl"
            printf "%.6g %.4g\n", t, step > "line.run" }' line.estimate
}

# Periods of the levels from clk.dat and line.plan into line.band (level
# period crossings). The ring's first periods run long while its bias comes
# up, and at ss, -40 C they fell inside the first level's window: band 9 at
# vdd/2 read 404.2 ps against 367.7 ps settled, and band 15 at vdd 171.2 ps
# against 159.1 ps, above its 161.4 ps at 0.6 V. No crossing is taken before
# the first rising one whose period lies within settled_pct of the next, or
# where the record holds no such pair, before the second rising one. A
# first level left with too few crossings is run again longer.
settled_pct=0.5
table_periods() {
    awk -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" -v tolerance="$settled_pct" '
        FNR == NR { n++; level[n] = $1; from[n] = $2; end[n] = $3; next }
        FNR == 1 { next }
        { if (FNR > 2 && (last < half) != ($2 < half)) {
              edge[++count] = tlast + (half - last) / ($2 - last) * ($1 - tlast)
              rising[count] = $2 >= half
              if (rising[count]) rise[++rises] = edge[count] }
          tlast = $1; last = $2 }
        END {
            started = rises >= 2 ? rise[2] : 0
            for (r = 1; r + 2 <= rises; ++r) {
                p = rise[r + 1] - rise[r]; q = rise[r + 2] - rise[r + 1]
                if ((q - p) ^ 2 <= (tolerance / 100 * p) ^ 2) { started = rise[r]; break } }
            for (k = n; k >= 1; --k) {
                inside = 0; span = 0; periods = 0
                opens = from[k] > started ? from[k] : started
                for (direction = 0; direction <= 1; ++direction) {
                    first = 0; seen = 0
                    for (e = 1; e <= count; ++e)
                        if (rising[e] == direction && edge[e] >= opens && edge[e] <= end[k]) {
                            if (!seen) first = edge[e]
                            final = edge[e]; ++seen }
                    inside += seen
                    if (seen > 1) { span += final - first; periods += seen - 1 } }
                printf "%s %.6e %d\n", level[k], (periods > 0 ? span / periods : 0), inside } }' \
        line.plan clk.dat > line.band
}

# Runs band B at SCALE, with the step cut by a fifth after each stop, at
# most three times: table_run B SCALE ILINE. Once two bands have stopped,
# the cut step stays cut for the later bands, because at ff every band stops
# at 4 ps in its first nanoseconds, while at tt single bands stop. Each
# transient adds a row to line.runs with its CPU.
step_cap=4e-12
step_stops=0
table_run() {
    local band=$1 stop step tries started result trouble
    table_plan "$2"
    read -r stop step < line.run
    step=$(awk -v s="$step" -v cap="$step_cap" 'BEGIN { print (s < cap ? s : cap) }')
    [ -e line.runs ] || echo "band scale step stop result cpu_s" > line.runs
    for tries in 1 2 3 4; do
        table_line_deck "$band" "$stop" "$step" "$(cat line.pwl)" "$3"
        rm -f clk.dat
        child_cpu
        started=$cpu_now
        result=stopped
        if ngspice -b "table$band.sp" > "table$band.log" 2>&1 && [ -s clk.dat ] \
            && awk -v stop="$stop" 'END { exit !($1 >= 0.999 * stop) }' clk.dat; then
            result=ran
        fi
        child_cpu
        awk -v band="$band" -v scale="$2" -v step="$step" -v stop="$stop" -v result="$result" \
            -v cpu="$cpu_now" -v started="$started" \
            'BEGIN { printf "%d %s %s %s %s %.1f\n", band, scale, step, stop, result, cpu - started }' >> line.runs
        [ "$result" = ran ] && return 0

        trouble=$(grep -o 'trouble with node "[^"]*"' "table$band.log" | tail -n 1)
        echo "$bench: band $band stopped at $(tail -n 1 clk.dat 2>/dev/null | awk '{ print $1 }') s with a largest step of $step s${trouble:+ ($trouble)}" >&2
        cp "table$band.log" "table$band.stop$tries.log"
        step=$(awk -v s="$step" 'BEGIN { printf "%.4g", s * 0.8 }')
        step_stops=$((step_stops + 1))
        [ "$step_stops" -lt 2 ] || step_cap=$step
    done
    echo "$bench: band $band did not run to its end, see table$band.log" >&2
    exit 1
}

# Generic estimate into line.generic: about 1.5 times the slowest band at
# the typical corner, a plateau below 0.2 V and k_line 1.3 /V above. Its
# levels are those of the line table, which takes every 0.1 V below 0.2 V
# and vdd alone above 0.6 V.
table_generic() {
    local level
    for level in $levels; do
        awk -v v="$level" -v vdd="$supply" 'BEGIN {
            tenths = v * 10
            if (v < 0.2 - 1e-6 && (tenths - int(tenths + 0.5)) ^ 2 > 1e-6) exit
            if (v > 0.6 + 1e-6 && v < vdd - 1e-6) exit
            x = v > 0.2 ? v - 0.2 : 0; printf "%s %.4g\n", v, 1.5e-9 * exp(-1.3 * x) }'
    done > line.generic
}

# Rows of band B appended to line.tab, from the estimates in line.estimate,
# which then holds this band's periods, or the generic estimate where it
# stopped: table_band B ILINE
table_band() {
    local band=$1 scale=1 attempt
    for attempt in 1 2 3; do
        table_run "$band" "$scale" "$2"
        table_periods
        [ "$(awk '$3 < 3' line.band | wc -l)" -eq 0 ] && break
        scale=$(awk -v s="$scale" 'BEGIN { print s * 1.6 }')
    done
    if awk '$3 > 0 && $3 < 3' line.band | grep -q .; then
        echo "$bench: band $band shows fewer than three crossings at some level after three runs, see table$band.log" >&2
        exit 1
    fi
    sort -g -k1,1 line.band | awk -v band="$band" '{ printf "%d %s %s\n", band, $1, $2 }' >> line.tab
    sort -g -k1,1 line.band | paste -d ' ' - line.generic |
        awk '{ print $1, ($2 > 0 ? $2 : $5) }' > line.estimate
    rm -f clk.dat
}

# Header of line.tab
table_line_start() {
    echo "# line table at $SIGNOFF_CORNER: band, vctrl (V), period (s, 0 where the ring stops)" > line.tab
    echo "band vctrl period" >> line.tab
}

# ------------------------------------------------------------------------------
# Line table in two passes
# ------------------------------------------------------------------------------
# The first pass runs every band at vdd/2 alone into search.tab, as the loop
# bench's vmid_line does. Later passes give chosen bands their rows from 0 V
# to vdd in full.tab, and table_merge writes line.tab with the full rows
# where a band has them and its row at vdd/2 elsewhere.

table_search_line() {
    levels=$(awk -v v="$supply" 'BEGIN { printf "%.4f", v / 2 }')
    table_generic
    cp line.generic line.estimate
    table_line_start
    local band
    for band in $(seq 0 15); do table_band "$band" "$1"; done
    mv line.tab search.tab
}

# Estimate of band B from its period at vdd/2 in search.tab, into
# line.estimate: table_full_estimate B [P]. With P, a band already in
# full.tab, each level takes P's period scaled to B at vdd/2 and 10% longer,
# which covers the slower ends of the faster bands. Without P, and where P
# stops, it follows the generic shape, 30% longer, as the loop bench's band
# line does.
table_full_estimate() {
    local band=$1 previous=${2:--1}
    awk -v band="$band" -v previous="$previous" -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
        FILENAME == "search.tab" { if ($1 == band) own = $3; if ($1 == previous) other = $3; next }
        FILENAME == "full.tab" { if ($1 == previous) shape[$2] = $3; next }
        { x = $1 > 0.2 ? $1 - 0.2 : 0
          estimate = 1.3 * own * exp(-1.3 * (x - (half - 0.2)))
          if (shape[$1] > 0 && other > 0) estimate = 1.1 * shape[$1] * own / other
          printf "%s %.4g\n", $1, estimate }
        END { if (!(own > 0)) { printf "%s: band %d has no period at vdd/2 in search.tab\n", bench, band > "/dev/stderr"; exit 1 } }' \
        bench="$bench" search.tab full.tab line.generic > line.estimate
}

# Rows from 0 V to vdd of the bands B..., in ascending order, added to
# full.tab: table_full_bands ILINE B...
table_full_bands() {
    local iline=$1 band previous=
    shift
    table_levels
    table_generic
    [ -e full.tab ] || { table_line_start; mv line.tab full.tab; }
    for band in $(printf '%s\n' "$@" | sort -n -u); do
        previous=$(awk -v band="$band" '$1 ~ /^[0-9]+$/ && $1 < band { last = $1 } END { print last }' full.tab)
        table_full_estimate "$band" "$previous"
        mv full.tab line.tab
        table_band "$band" "$iline"
        mv line.tab full.tab
    done
}

# line.tab from search.tab and full.tab
table_merge() {
    table_line_start
    awk 'FILENAME == "full.tab" { if ($1 ~ /^[0-9]+$/) { full[$1] = full[$1] $0 "\n" } next }
         $1 ~ /^[0-9]+$/ { row[$1] = $0 }
         END { for (band = 0; band < 16; ++band)
                   if (band in full) printf "%s", full[band]; else if (band in row) print row[band] }' \
        full.tab search.tab >> line.tab
}

# ==============================================================================
# Pump table
# ==============================================================================
# DC sweeps of the pump with one side steered to vctrl at a time, as in the
# pump bench, from 0 V to vdd, into pump.tab: table_pump ICP. The switches
# are held by drivers from static levels. A side that pushes the wrong way
# near its rail is its off partner's leakage, and is kept as the model's
# zero.

table_pump() {
    {
        table_head "pump table"
        echo ".param up_on=1 dn_on=0"
        echo "vsup vdd 0 {vdd}"
        echo "vdrive drive 0 {vdd}"
        echo "vctl vctrl 0 0"
        pump_part "$1"
        cat <<'EOF'
vsup_up sup 0 {vdd*up_on}
vsup_upb supb 0 {vdd*(1-up_on)}
vsup_dn sdn 0 {vdd*dn_on}
vsup_dnb sdnb 0 {vdd*(1-dn_on)}
xdup drive 0 sup up driver
xdupb drive 0 supb upb driver
xddn drive 0 sdn dn driver
xddnb drive 0 sdnb dnb driver
EOF
        cat <<EOF
.control
set wr_vecnames
set wr_singlescale
dc vctl 0 $supply 0.005
let iup = i(vctl)
wrdata pump_up.dat iup
alterparam up_on=0
alterparam dn_on=1
reset
dc vctl 0 $supply 0.005
let idn = -i(vctl)
wrdata pump_dn.dat idn
.endc
.end
EOF
    } > pump.sp

    simulate pump pump_dn.dat "the pump sweeps"
    [ -s pump_up.dat ] || { echo "$bench: the pump's up sweep wrote no data, see pump.log" >&2; exit 1; }

    local level up down
    echo "# pump table at $SIGNOFF_CORNER: vctrl (V), iup and idn (A, magnitudes)" > pump.tab
    echo "vctrl iup idn" >> pump.tab
    for level in $levels; do
        up=$(awk -v v="$level" 'NR > 1 && $1 > v - 1e-4 && $1 < v + 1e-4 { print $2; exit }' pump_up.dat)
        down=$(awk -v v="$level" 'NR > 1 && $1 > v - 1e-4 && $1 < v + 1e-4 { print $2; exit }' pump_dn.dat)
        [ -n "$up" ] && [ -n "$down" ] || { echo "$bench: the pump sweep has no point at $level V" >&2; exit 1; }
        awk -v v="$level" -v up="$up" -v down="$down" 'BEGIN {
            printf "%s %.6e %.6e\n", v, (up > 0 ? up : 0), (down > 0 ? down : 0) }' >> pump.tab
    done
}

# ==============================================================================
# Leakage and capacitance on vctrl
# ==============================================================================
# Everything that touches vctrl in the loop but the line: the pump with its
# bias, the PFD holding up and down off with pump_en low, and the loop
# capacitor with preset low. A source holds vctrl at each level, and the
# current that it must supply is the leakage, positive when it would
# discharge vctrl. vcap carries the loop capacitor's share, whose AC current
# at 1 MHz gives its capacitance. The line's only part on vctrl is the gate
# of its 16-fin converter device, which changed the leakage by at most
# 0.17 pA at tt and ss in runs with the whole line at DC, while at ff
# ngspice finds no DC operating point of the whole line (its ring) at all.
# vntol is ten times tighter than ngspice's own, because with the default the
# operating point at 0.35 V came out NaN at ff for one icp (design notes,
# 2.57). Prints the figures into leakage.out: table_leakage ICP LEVELS

table_leakage() {
    local level name
    {
        table_head "leakage on vctrl"
        echo ".options vntol=1e-7"
        echo "vsup vdd 0 {vdd}"
        echo "vdrive drive 0 {vdd}"
        echo "vforce vctrl 0 dc 0.35 ac 1"
        echo "vcap vctrl capin 0"
        for name in refpd fb en preset; do pin "$name" 0; done
        echo "xpfd vdd 0 refpd fb en up upb dn dnb pfd"
        echo "xcap vdd 0 capin vmid preset loopcap"
        pump_part "$1"
        echo ".control"
        for level in $2; do
            echo "alter vforce dc = $level"
            echo "op"
            echo "let total = -i(vforce)"
            echo "echo leakage_row $level \$&total"
        done
        cat <<'EOF'
alter vforce dc = 0.35
ac lin 1 1e6 1e6
let ctotal = -imag(i(vforce))/(2*pi*1e6)
let cloop = imag(i(vcap))/(2*pi*1e6)
echo capacitance_row $&ctotal $&cloop
.endc
.end
EOF
    } > leakage.sp

    ngspice -b leakage.sp > leakage.log 2>&1 || { echo "$bench: ngspice failed on the leakage deck, see leakage.log" >&2; exit 1; }
    local rows expected
    rows=$(grep -c '^leakage_row' leakage.log || true)
    expected=$(wc -w <<< "$2")
    [ "$rows" -eq "$expected" ] && grep -q '^capacitance_row' leakage.log \
        || { echo "$bench: the leakage deck printed $rows of $expected levels or no capacitance, see leakage.log" >&2; exit 1; }

    # Largest magnitude over the levels, with its sign
    awk '$1 == "leakage_row" { printf "vctrl_leakage_na_%s = %.4f\n", $2, $3 * 1e9
             if (!seen || ($3 < 0 ? -$3 : $3) > (worst < 0 ? -worst : worst)) worst = $3; seen = 1 }
         $1 == "capacitance_row" { ctotal = $2; cloop = $3 }
         END { printf "vctrl_leakage_na = %.4f\nvctrl_leakage_a = %.6e\n", worst * 1e9, worst
               printf "cloop_pf = %.5f\nvctrl_cap_pf = %.5f\ncloop_f = %.6e\n", cloop * 1e12, ctotal * 1e12, cloop }' \
        leakage.log > leakage.out
    awk '$1 == "cloop_f" && $3 > 0 { found = 1 } END { exit !found }' leakage.out \
        || { echo "$bench: no loop capacitance from the AC run" >&2; exit 1; }
}

# ==============================================================================
# Preset of the loop capacitor
# ==============================================================================
# The loop capacitor starts 0.1 V above vmid, where the preset switch has its
# least gate drive, and preset rises at 0.5 ns. The model's time constant is
# the time to 1/e of that error from preset's crossing of half the supply.
# preset falls again at 20 ns, and the step that its channel charge leaves on
# vctrl is the mean over 22 to 24 ns less that over 19 to 20 ns. Prints the
# figures into preset.out: table_preset

table_preset() {
    {
        table_head "preset of the loop capacitor"
        echo "vsup vdd 0 {vdd}"
        echo "vdrive drive 0 {vdd}"
        echo "vmid vmid 0 {vdd/2}"
        echo "vpresetin presetin 0 pwl(0 0 0.5n 0 0.53n {vdd} 20n {vdd} 20.03n 0)"
        echo "xdpreset drive 0 presetin preset driver"
        echo "xcap vdd 0 vctrl vmid preset loopcap"
        echo "Cw_preset preset 0 {cwire}"
        echo ".ic v(vctrl)={vdd/2 + 0.1}"
        echo ".save v(vctrl) v(preset)"
        echo ".tran 1p 24n 0 10p"
        cat <<EOF
.control
run
let half = $supply/2
let target = half + 0.1*exp(-1)
meas tran rise when v(preset)=\$&half rise=1
meas tran fall when v(vctrl)=\$&target fall=1
meas tran held avg v(vctrl) from=19n to=20n
meas tran released avg v(vctrl) from=22n to=24n
if rise > 0 and fall > rise and held > 0 and released > 0
  let tau = fall - rise
  let step = released - held
  echo preset_row \$&tau \$&step
end
.endc
.end
EOF
    } > preset.sp
    ngspice -b preset.sp > preset.log 2>&1 || { echo "$bench: ngspice failed on the preset deck, see preset.log" >&2; exit 1; }
    awk '$1 == "preset_row" && $2 > 0 { found = 1
            printf "preset_tau_s = %s\npreset_tau_ns = %.3f\npreset_step_mv = %.4f\n", $2, $2 * 1e9, $3 * 1e3 }
         END { if (!found) exit 1 }' preset.log > preset.out \
        || { echo "$bench: the preset deck gave no time constant or step, see preset.log" >&2; exit 1; }
}
