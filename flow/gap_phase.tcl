# ==============================================================================
# gap_phase.tcl    Gap detector's sampling edge against the ref tree
# ==============================================================================
# Environment: FLOW_RESULTS, TIMING_CORNER (SS, TT or FF), TC_LAG_PS (fall of
# tc after the rising edge of ref at the pins) and TC_LEAD_PS (rise of tc
# before it)

set corner  $::env(TIMING_CORNER)
set results $::env(FLOW_RESULTS)
set lag     $::env(TC_LAG_PS)
set lead    $::env(TC_LEAD_PS)

foreach value [list $lag $lead] {
    if {![string is double -strict $value] || $value <= 0 || $value >= 2000} {
        puts stderr "gap_phase: tc edge $value ps is not between 0 and 2000 ps"
        exit 1
    }
}

# ---- Liberty and routed database -------------------------------------------------

source [file join [file dirname [info script]] routed.tcl]
read_routed gap_phase $corner $results
read_spef $results/6_final.spef

# ---- Clocks in lock ----------------------------------------------------------------

# In lock tc runs at the reference rate, high from lead before each rising
# edge of ref to lag after it. Both clocks are shifted by lead so that the
# waveforms start at 0. Only the crossing into the gap detector is timed,
# without the flow's exceptions, which cut it.
create_clock -name ref -period 4000 -waveform [list $lead [expr {$lead + 2000}]] [get_ports ref]
create_clock -name tc  -period 4000 -waveform [list 0 [expr {$lead + $lag}]] [get_ports tc]
set_propagated_clock [all_clocks]
set_clock_uncertainty 25 [all_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 4 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ---- Figures ---------------------------------------------------------------------

set sinks [get_pins {watchdog.ref_sync.first*/D}]
if {[llength $sinks] != 3} {
    puts stderr "gap_phase: expected three synchroniser inputs, found [llength $sinks]"
    exit 1
}
report_checks -from [get_clocks ref] -to $sinks -path_delay max -format full_clock_expanded \
    -group_path_count 3 -fields {slew cap fanout}

set paths [find_timing_paths -from [get_clocks ref] -to $sinks -path_delay max -group_path_count 3]
if {[llength $paths] != 3} {
    puts stderr "gap_phase: expected three paths from ref into the synchroniser, found [llength $paths]"
    exit 1
}
set worst ""
foreach path $paths {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} {
        set worst $slack
    }
}

# The SDC is in ps, and so are the figures.
puts [format "tc_lag_ps = %.1f" $lag]
puts [format "gap_sample_margin_ps = %.1f" $worst]
