# ------------------------------------------------------------------------------
# noise.sh    Decks of the random-jitter estimate
# ------------------------------------------------------------------------------
# Sourced after common.sh and tables.sh by the model bench, in its run
# folder. ngspice has no periodic noise analysis and its devices are silent
# in transient, so every deck here either times the line's response to a
# known charge or solves .noise at a DC state. The model then combines them
# into an estimate of the random jitter.

# ==============================================================================
# Impulse sensitivity of the line
# ==============================================================================
# The line alone, in one band with vctrl held at the lock point, carrying the
# buffer and spine on clk as the line table does. The counter is left out
# and win held low: its state-dependent load on the window taps moved two
# periods in every N by about 1.5 ps at ss, which hides kicks of tens of
# femtoseconds. vctrl starts at vdd, so that the ring starts by itself as in
# the line table, and steps to the lock point at 0.6 ns. The reference runs
# at 250 MHz through the receiver, which the mux never passes with inj and
# win low, so that the receiver's edges can be timed.
#
# From noise_settle on, a triangular current pulse of 2 ps (a sixth of a
# stage delay at 4.5 GHz) into s3 shifts the ring's phase. The model reads
# each shift from straight lines through clk's rising edges before the kick
# and from the second edge after it, so the next kick must come after the
# third edge. The noise_small_kicks carry noise_charge and follow each other
# by noise_spacing periods. That keeps the third edge clear while the line
# runs up to 12% slower than the lock period, and moves each kick on by the
# golden section of a period, whose phases stay spread over the period when
# the line's period differs from the lock period by a little. Every third
# small kick but the first is followed by one of the noise_large_kicks of
# twice the charge, which checks that the shift is linear in the charge.
# The pair must sit at one phase of the cycle, so the larger kick follows
# four of the line's own periods later, measured beforehand by a run of the
# same deck without kicks (the ring run) up to noise_ring_stop. Four lock
# periods put it up to half a period away where the line runs off the lock
# period, on the steep flanks of the sensitivity. A shift at the peak
# sensitivity is about 2 ps for 50 aC, against a spread of about 50 fs
# between the periods of an unkicked stretch. A largest step of 3 ps gave
# the same peak sensitivity as 2 ps at ss (3.99 against 3.90 x 10^4 s/C) at
# 80% of the CPU.

noise_settle=2e-9
noise_spacing=3.382
noise_small_kicks=20
noise_large_kicks=6
noise_charge=50e-18
noise_step=3e-12
noise_ring_stop=3e-9
noise_ring_periods=8

# Kick times and charges into kick.plan, the source into kick.pwl, and the
# stop time into kick.stop. PERIOD is the lock period and RING the line's
# own: noise_kick_plan PERIOD RING
noise_kick_plan() {
    awk -v period="$1" -v ring="$2" -v settle="$noise_settle" -v spacing="$noise_spacing" \
        -v small="$noise_small_kicks" -v large="$noise_large_kicks" -v charge="$noise_charge" '
        function kick(start, q) {
            source = source sprintf(" %.6e 0 %.6e %.6e %.6e 0", start, start + 1e-12, q / 1e-12, start + 2e-12)
            printf "%.6e %.6e\n", start + 1e-12, q > "kick.plan" }
        BEGIN {
            print "time charge" > "kick.plan"
            source = "0 0"; at = settle; doubled = 0
            for (k = 0; k < small; ++k) {
                kick(at, charge)
                if (k % 3 == 2 && doubled < large) { at += 4 * ring; kick(at, 2 * charge); ++doubled }
                at += spacing * period
            }
            print source > "kick.pwl"
            printf "%.6e\n", at + 2 * period > "kick.stop"
        }'
}

# noise_kick_deck NAME BAND VCTRL ILINE STOP STEP SOURCE writes NAME.sp,
# which writes NAME.dat
noise_kick_deck() {
    local name=$1 band=$2 vctrl=$3 iline=$4 stop=$5 step=$6 source=$7
    {
        table_head "impulse sensitivity of the line in band $band"
        echo "vsup vdd 0 pwl(0 0 0.2n {vdd})"
        echo "vdrive drive 0 pwl(0 0 0.2n {vdd})"
        band_pins "$band"
        pin ld 1
        pin inj 0
        pin win 0
        pin clk_en 1
        echo "vrefin refin 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)"
        echo "xdref drive 0 refin ref driver"
        echo "Iiline vdd iline pwl(0 0 0.2n $iline)"
        echo "vforce vctrl 0 pwl(0 {vdd} 0.6n {vdd} 0.62n $vctrl)"
        echo "Ikick 0 xline.s3 pwl($source)"
        cat <<'EOF'
xline vdd 0 ref vctrl iline band0 band1 band2 band3 win ld inj clk fb refpd hit tap line
xbuf vdd 0 clk clk_en spine buffer
Cspine spine 0 {100f*cscale}
Cw_ref ref 0 {cwire}
Cw_iline iline 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_refpd refpd 0 {cwire}
Cw_hit hit 0 {cwire}
Cw_tap tap 0 {cwire}
.save v(clk) v(xline.s2) v(xline.s3) v(xline.vbn) v(xline.vbp) v(xline.refb) v(xline.refr)
+ v(xline.muxb) v(xbuf.inb) v(xbuf.x) v(xbuf.y) v(spine)
EOF
        echo ".tran 1p $stop 0 $step uic"
        cat <<EOF
.control
run
set wr_vecnames
set wr_singlescale
wrdata $name.dat v(clk) v(xline.s2) v(xline.s3) v(xline.vbn) v(xline.vbp) v(xline.refb) v(xline.refr) v(xline.muxb) v(xbuf.inb) v(xbuf.x) v(xbuf.y) v(spine)
.endc
.end
EOF
    } > "$name.sp"
}

# Mean period of the last noise_ring_periods rising edges of clk in a run's
# data, in s: noise_ring_period DATA
noise_ring_period() {
    awk -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" -v count="$noise_ring_periods" '
        NR == 1 { next }
        NR > 2 && last < half && $2 >= half { edge[++edges] = tlast + (half - last) / ($2 - last) * ($1 - tlast) }
        { tlast = $1; last = $2 }
        END {
            if (edges <= count) exit 1
            printf "%.6e\n", (edge[edges] - edge[edges - count]) / count }' "$1"
}

# Runs a deck of noise_kick_deck to STOP with the largest step STEP, and
# keeps the log of a run that stops short: noise_transient NAME STOP STEP TRY
noise_transient() {
    rm -f "$1.dat"
    if ngspice -b "$1.sp" > "$1.log" 2>&1 && [ -s "$1.dat" ] \
        && awk -v stop="$2" 'END { exit !($1 >= 0.999 * stop) }' "$1.dat"; then
        return 0
    fi
    echo "$bench: the $1 run stopped at $(tail -n 1 "$1.dat" 2>/dev/null | awk '{ print $1 }') s with a largest step of $3 s" >&2
    cp "$1.log" "$1.stopped$4.log"
    return 1
}

# Runs the ring run, plans the kicks on its period and runs the kick deck to
# its end. Both runs take the same largest step, which is cut by a fifth
# after a stop of either, at most three times, as the line table does: at
# tt the kick run stopped at 1.6 ns with 3 ps on a time step too small at
# xdband0.mid, and ran with 2.4 ps (design notes, 2.98). Sets
# noise_kick_step, noise_kick_stops and noise_ring.
# noise_kick_run BAND VCTRL ILINE PERIOD

noise_kick_run() {
    local step=$noise_step tries stop
    noise_kick_stops=0
    for tries in 1 2 3 4; do
        noise_kick_deck ring "$1" "$2" "$3" "$noise_ring_stop" "$step" "0 0"
        if noise_transient ring "$noise_ring_stop" "$step" "$tries"; then
            noise_ring=$(noise_ring_period ring.dat) \
                || { echo "$bench: the ring run shows fewer than $noise_ring_periods periods of clk" >&2; exit 1; }
            noise_kick_plan "$4" "$noise_ring"
            stop=$(cat kick.stop)
            noise_kick_deck kick "$1" "$2" "$3" "$stop" "$step" "$(cat kick.pwl)"
            if noise_transient kick "$stop" "$step" "$tries"; then
                noise_kick_step=$step
                return 0
            fi
        fi
        noise_kick_stops=$tries
        step=$(awk -v s="$step" 'BEGIN { printf "%.4g", s * 0.8 }')
    done
    echo "$bench: the ring and kick runs did not reach their end, see ring.log and kick.log" >&2
    exit 1
}

# ==============================================================================
# Device noise at DC states
# ==============================================================================
# Every deck below holds the node whose noise current it wants with a
# voltage source and reads that source's current through a unit
# transresistance, so .noise gives the current in A/sqrt(Hz). KLU is never
# set, because it breaks .noise. Each deck writes its spectrum from 1 kHz to
# 10 GHz into a file of its own and prints the held source's current.

noise_sweep="dec 5 1k 10g"

# Definition of a subcircuit nested in the netlist, brought to the top
# level so that one gate of a cell can stand alone: noise_extract NAME
noise_extract() {
    awk -v name="$1" '
        $1 == ".subckt" && $2 == name { inside = 1 }
        inside { print }
        inside && $1 == ".ends" { inside = 0; found = 1 }
        END { exit !found }' "$netlist" \
        || { echo "$bench: the netlist has no subcircuit $1" >&2; exit 1; }
}

noise_head() {
    echo "* $1 at $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param cwire=$cwire"
    echo "vsup vdd 0 {vdd}"
}

# Transresistance and control block: noise_control SOURCE DATA
noise_control() {
    cat <<EOF
Hsense sense 0 $1 1
.control
op
let held = i($1)
echo held_current \$&held
noise v(sense) $1 $noise_sweep
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata $2 onoise_spectrum
.endc
.end
EOF
}

# Runs DECK.sp and requires its spectrum: noise_run DECK
noise_run() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "$bench: ngspice failed on $1.sp, see $1.log" >&2; exit 1; }
    [ -s "$1.dat" ] && grep -q '^held_current' "$1.log" \
        || { echo "$bench: $1.sp wrote no spectrum or operating point, see $1.log" >&2; exit 1; }
}

# Held current of a run, in A
noise_held() {
    awk '$1 == "held_current" { print $2; exit }' "$1.log"
}

# ---- Line stage along the cycle ------------------------------------------------
# Stage 3 of the line stands alone, with its band segments as the band code
# sets them. Its input s2 and output s3 are held at the transient's voltages
# at one phase, and vbp and vbn at theirs, so the stage sits in the DC state
# of that phase and only its own devices add noise. The noise current into
# s3 is what the kick stands for. The shared bias is taken apart below.
# noise_stage_deck POINT BAND S2 S3 VBN VBP

noise_stage_deck() {
    local point=$1 band=$2 pins="" k
    for k in $(seq 1 15); do
        if [ "$band" -lt "$k" ]; then pins="$pins vdd"; else pins="$pins 0"; fi
    done
    {
        noise_head "line stage at phase point $point"
        noise_extract line_cell
        noise_extract line_seg
        noise_extract line_stage4
        echo "vin s2 0 $3"
        echo "vout s3 0 dc $4 ac 1"
        echo "vbn vbn 0 $5"
        echo "vbp vbp 0 $6"
        echo "xst3 vdd 0 s2 s3 vbp vbn$pins line_stage4"
        noise_control vout "stage$point.dat"
    } > "stage$point.sp"
}

# ---- Shared bias of the line ----------------------------------------------------
# The line's converters, its share of iline and its stage diodes, taken from
# the cell between Rhtop and Cw_vbn, with vctrl and iline from sources. Their
# noise on vbn and vbp moves every stage at once, as vctrl would, so it is
# referred to vctrl (input vforce). The output is vbn - vbp, which weighs
# the sinks' and the sources' share of the stage current alike, assuming
# like gm/I in the two stage diodes: noise that moves vbp alone (Npd, Nnm)
# then counts half as much as vctrl's move of both sides, where vbp alone
# as output counted it in full, 10% more at ss. A second run refers the
# same noise to iline (input Iiline), and the ratio of the two is the gain
# from iline to vctrl that carries the bias block's own iline noise into the
# line.
# noise_bias_deck NAME VCTRL ILINE INPUT

noise_bias_deck() {
    {
        noise_head "shared bias of the line"
        echo ".subckt noise_line_bias vdd vss vctrl iline vbn vbp"
        noise_extract line_conv
        awk '$1 == ".subckt" && $2 == "line" { inside = 1 }
             inside && $1 == "Rhtop" { take = 1 }
             take { print }
             take && $1 == "Cw_vbn" { exit }' "$netlist"
        echo ".ends noise_line_bias"
        echo "vforce vctrl 0 dc $2 ac 1"
        echo "Iiline vdd iline dc $3 ac 1"
        echo "xbias vdd 0 vctrl iline vbn vbp noise_line_bias"
        echo "Esense sense 0 vbn vbp 1"
        cat <<EOF
.control
op
let held = v(vbn) - v(vbp)
echo held_current \$&held
noise v(sense) $4 $noise_sweep
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata $1.dat inoise_spectrum
.endc
.end
EOF
    } > "$1.sp"
    grep -q '^Rhtop' "$1.sp" && grep -q '^Cw_vbn' "$1.sp" \
        || { echo "$bench: the line cell has no bias section from Rhtop to Cw_vbn" >&2; exit 1; }
}

# ---- iline of the bias block -----------------------------------------------------
# The bias block at DC with pd low and ref held low, icp into a source at its
# working voltage, and iline into a copy of the line's 4-fin input diode
# through the held source. noise_iline_deck

noise_iline_deck() {
    {
        noise_head "iline of the bias block"
        echo "vpd pd 0 0"
        echo "vref ref 0 0"
        echo "vicp icp 0 0.28"
        echo "xbias vdd 0 ref pd icp iline vmid bias"
        echo "vout iline ilineload dc 0 ac 1"
        echo "Niline ilineload ilineload 0 0 nmos_lvt l=20n nfin=4"
        noise_control vout iline.dat
    } > iline.sp
}

# ---- Pump at the lock point --------------------------------------------------------
# Both sides steered to vctrl, as they are while up and down overlap in lock,
# and vctrl held at the lock point. The model gates this current by the
# overlap in each reference period. noise_pump_deck VCTRL ICP

noise_pump_deck() {
    {
        table_head "pump noise at the lock point"
        echo "vsup vdd 0 {vdd}"
        echo "vdrive drive 0 {vdd}"
        echo "vout vctrl 0 dc $1 ac 1"
        pump_part "$2"
        pin up 1
        pin upb 0
        pin dn 1
        pin dnb 0
        noise_control vout pump_noise.dat
    } > pump_noise.sp
}

# ---- Gates of the reference path and the buffer --------------------------------------
# Each gate that times the rising edge of clk_out is held with its output at
# half the supply and its input at the level that drives that edge, so the
# device that charges the node carries the current that the model divides
# the noise charge by. The reference path is the receiver's two inverters and
# the mux's two gates, taken from the line cell. The buffer is whole, with
# its internal nodes held where the gate before would drive them.
# noise_gate_decks

noise_gate_decks() {
    local name
    {
        noise_head "reference receiver, falling refb"
        noise_extract line_inv
        echo "vin a 0 {vdd}"
        echo "vout y 0 dc {vdd/2} ac 1"
        echo "xgate vdd 0 a y line_inv"
        noise_control vout gate_ref0.dat
    } > gate_ref0.sp
    {
        noise_head "reference receiver, rising refr"
        noise_extract line_inv4
        echo "vin a 0 0"
        echo "vout y 0 dc {vdd/2} ac 1"
        echo "xgate vdd 0 a y line_inv4"
        noise_control vout gate_ref1.dat
    } > gate_ref1.sp
    {
        noise_head "mux reference gate, falling muxa"
        noise_extract line_nand3f
        echo "vin a 0 {vdd}"
        echo "vout y 0 dc {vdd/2} ac 1"
        echo "xgate vdd 0 a vdd vdd y line_nand3f"
        noise_control vout gate_ref2.dat
    } > gate_ref2.sp
    {
        noise_head "mux output, rising clk"
        noise_extract line_mux_out
        echo "vin a 0 0"
        echo "vout y 0 dc {vdd/2} ac 1"
        echo "xgate vdd 0 a vdd vdd y line_mux_out"
        noise_control vout gate_ref3.dat
    } > gate_ref3.sp

    # Buffer stages: falling inb, rising x, falling y, rising out
    local holds=(
        "vin in 0 {vdd}|vout xbuf.inb 0 dc {vdd/2} ac 1"
        "vin xbuf.inb 0 0|venb xbuf.enb 0 0|vout xbuf.x 0 dc {vdd/2} ac 1"
        "vin xbuf.x 0 {vdd}|vout xbuf.y 0 dc {vdd/2} ac 1"
        "vin xbuf.y 0 0|vout out 0 dc {vdd/2} ac 1"
    )
    local stage
    for stage in 0 1 2 3; do
        {
            noise_head "buffer stage $stage"
            echo "ven en 0 {vdd}"
            [ "$stage" -eq 0 ] || echo "vclk in 0 0"
            tr '|' '\n' <<< "${holds[$stage]}"
            echo "xbuf vdd 0 in en out buffer"
            noise_control vout "gate_buf$stage.dat"
        } > "gate_buf$stage.sp"
    done
}
