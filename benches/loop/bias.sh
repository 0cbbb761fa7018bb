# ------------------------------------------------------------------------------
# bias.sh    Bias block alone until its pump reference settles
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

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
