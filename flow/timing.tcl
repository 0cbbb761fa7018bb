# ==============================================================================
# timing.tcl    Routed slack at one corner, with area and cells
# ==============================================================================
# Environment: FLOW_RESULTS, PELMDLL_SDC, TIMING_CORNER (SS or FF)

set corner  $::env(TIMING_CORNER)
set results $::env(FLOW_RESULTS)

# ---- Liberty and routed database -------------------------------------------------

source [file join [file dirname [info script]] routed.tcl]
read_routed timing $corner $results
set ::clock_tree_built 1
read_sdc $::env(PELMDLL_SDC)
read_spef $results/6_final.spef
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ---- Figures ---------------------------------------------------------------------

# The SDC is in ps; the figures are in ns.
if {$corner eq "SS"} {
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
    set slack [sta::worst_slack_cmd max]
    puts [format "setup_slack_ns = %.4f" [expr {$slack * 1e9}]]
} else {
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
    set slack [sta::worst_slack_cmd min]
    puts [format "hold_slack_ns = %.4f" [expr {$slack * 1e9}]]

    set block [ord::get_db_block]
    set dbu   [$block getDbUnitsPerMicron]
    set core  [$block getCoreArea]
    set area  [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
    puts [format "core_area_um2 = %.2f" $area]

    set cells 0
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![regexp {^(FILLER|DECAP|TAPCELL)} $master]} {
            incr cells
        }
    }
    puts "cells = $cells"
}
