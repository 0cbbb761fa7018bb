#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh    Closed transistor loop at one corner
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
supply=${SIGNOFF_VDD:?}
measure=$root/build/bin/pelmeas
ratio=18
reference=250e6
start_error_ps=45
close=7e-9
stop=107e-9

[ -x "$measure" ] || { echo "loop: $measure is not built" >&2; exit 2; }
cd "$dir"
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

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
vdrv vdrv 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
EOF
}

# Static pin of the controller: driver NAME LEVEL (0 or 1)
pin() {
    local level=low
    [ "$2" = 1 ] && level=high
    echo "xd$1 vdrv 0 $level $1 driver"
}

band_pins() {
    local band=$1 bit
    for bit in 0 1 2 3; do pin "band$bit" $(( (band >> bit) & 1 )); done
}

ratio_pins() {
    local code=$(( (ratio - 10) / 2 )) bit
    for bit in 0 1 2; do pin "r$bit" $(( (code >> bit) & 1 )); done
}

ring_start() {
    echo ".ic v(xtop.clk)=0 v(xtop.xline.s1)={vdd} v(xtop.xline.s2)=0 v(xtop.xline.s3)={vdd}"
    echo "+ v(xtop.xline.s4)=0 v(xtop.xline.s5)={vdd} v(xtop.xline.s6)=0 v(xtop.xline.lo)={vdd}"
}

top() {
    cat <<EOF
.include $header
.include $netlist
.include $root/top/pelmdll.sp
.param cwire=0.15f
.options method=trap rshunt=1e10
vsup vdd 0 {vdd}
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
# on vctrl steps it through 0.30, 0.35 and 0.40 V. rst holds ld high, so the
# band latches take the code, and inj stays low, so the mux passes the line.

line_deck() {
    local band=$1
    {
        echo "* line of band $band at $SIGNOFF_CORNER"
        top
        band_pins "$band"
        ratio_pins
        pin inj 0
        pin rst 1
        pin pump_en 0
        pin pd 0
        pin preset 0
        echo "xdref vdrv 0 low ref driver"
        echo "vforce xtop.vctrl 0 pwl(0 0.30 3n 0.30 3.02n 0.35 6n 0.35 6.02n 0.40)"
        ring_start
        echo ".options method=gear"
        echo ".tran 1p 9n 0 2p uic"
        cat <<'EOF'
.control
run
let half = v(vdd)[0]/2
let freq = vector(3)
let level = vector(3)
let k = 0
while k < 3
  let from = 3e-9*k + 1.5e-9
  meas tran ta when v(xtop.clk)=$&half rise=1 from=$&from
  meas tran tb when v(xtop.clk)=$&half rise=4 from=$&from
  let stop = from + 1.4e-9
  let freq[k] = 0
  if tb < stop
    let freq[k] = 3/(tb - ta)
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
    # ngspice can stop on a time step too small in these decks; one retry with
    # a smaller largest step is made before the run counts as failed.
    if ! ngspice -b "line$band.sp" > "line$band.log" 2>&1; then
        sed -i 's/^\.tran 1p 9n 0 2p uic$/.tran 1p 9n 0 1.5p uic/' "line$band.sp"
        rm -f band.dat
        ngspice -b "line$band.sp" > "line$band.log" 2>&1 || { echo "loop: ngspice failed on band $band, see line$band.log" >&2; exit 1; }
    fi
    [ -s band.dat ] || { echo "loop: band $band wrote no data, see line$band.log" >&2; exit 1; }
    awk -v band="$band" 'NR > 1 { print band, $2, $3 }' band.dat >> line.rows
    rm -f band.dat
}

mid_frequency() {
    awk -v band="$1" '$1 == band && $2 > 0.349 && $2 < 0.351 { print $3 }' line.rows
}

rm -f line.rows
measure_band 10
target=$(awk -v n=$ratio -v f=$reference 'BEGIN { print n * f }')
guess=$(awk -v f="$(mid_frequency 10)" -v t="$target" 'BEGIN {
    b = 10 + log(t / f) / log(1.095); b = int(b + 0.5)
    if (b < 1) b = 1; if (b > 14) b = 14; print b }')
for band in $((guess - 1)) "$guess" $((guess + 1)); do measure_band "$band"; done
{ echo "index band vctrl freq"; awk '{ print NR - 1, $0 }' line.rows; } > line.dat

pick=$("$measure" pick line.dat --freq "$target" --error-ps "$start_error_ps")
band=$(awk '$1 == "band" { print $3 }' <<< "$pick")
vpreset=$(awk '$1 == "vpreset_v" { print $3 }' <<< "$pick")
echo "$pick"

# ==============================================================================
# Closed loop
# ==============================================================================
# The run starts from preset voltages: vctrl at the picked preset, and vmid
# and the pump reference's held node at vdd/2, whose bypass and filter would
# otherwise take microseconds to charge from a power-up. rst holds win high,
# so the ring passes ref; its release a quarter period after a reference edge
# starts the ring in phase. pump_en rises on the next
# falling edge of ref, half a period from both PFD inputs. The first
# injection is the reference edge at 9 ns.

{
    echo "* closed loop at $SIGNOFF_CORNER, N = $ratio, band $band"
    top
    band_pins "$band"
    ratio_pins
    pin inj 1
    pin pd 0
    pin preset 0
    echo "vrefin refin 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    echo "xdref vdrv 0 refin ref driver"
    echo "vrstin rstin 0 pwl(0 0 0.3n 0 0.32n {vdd} 5.1n {vdd} 5.12n 0)"
    echo "xdrst vdrv 0 rstin rst driver"
    echo "venin enin 0 pwl(0 0 6.98n 0 7n {vdd})"
    echo "xden vdrv 0 enin pump_en driver"
    ring_start
    echo ".ic v(xtop.vctrl)=$vpreset v(xtop.vmid)={vdd/2} v(xtop.xbias.regulated)={vdd/2}"
    echo ".tran 1p $stop 0 1p uic"
    cat <<'EOF'
.control
run
let mx = v(xtop.clk)
let refpd = v(xtop.refpd)
let fb = v(xtop.fb)
let win = v(xtop.win)
let lo = v(xtop.xline.lo)
let hit = v(hit)
let vctrl = v(xtop.vctrl)
let ivdd = -i(vsup)
set wr_vecnames
set wr_singlescale
wrdata loop.dat mx refpd fb win lo hit vctrl ivdd
.endc
.end
EOF
} > loop.sp

begin=$(date +%s)
ngspice -b loop.sp > loop.log 2>&1 || { echo "loop: ngspice failed, see loop.log" >&2; exit 1; }
seconds=$(( $(date +%s) - begin ))

# ASAP7 runs can abort with exit code 0, so the data must reach the end
last=$(tail -n 1 loop.dat | awk '{ print $1 }')
awk -v last="$last" -v stop="$stop" 'BEGIN { exit !(last >= 0.999 * stop) }' \
    || { echo "loop: the run stopped at $last s of $stop s, see loop.log" >&2; exit 1; }

"$measure" loop loop.dat --ratio "$ratio" --vdd "$supply" --close "$close" --errors errors.dat
echo "cpu_s = $seconds"
