# ==============================================================================
# routed.tcl    Liberty of one corner and the routed database
# ==============================================================================
# Sourced by timing.tcl and gap_phase.tcl, which read the SPEF themselves.

# read_routed NAME CORNER RESULTS: the LVT NLDM libraries of CORNER (SS, TT
# or FF) and RESULTS/6_final.odb, stopping with NAME's message where either
# is missing
proc read_routed {name corner results} {
    set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
    foreach family {AO INVBUF OA SEQ SIMPLE} {
        set found [glob -nocomplain $lib_dir/asap7sc7p5t_${family}_LVT_${corner}_nldm_*.lib*]
        if {[llength $found] != 1} {
            puts stderr "$name: expected one $family library at $corner, found [llength $found]"
            exit 1
        }
        read_liberty [lindex $found 0]
    }

    foreach file [list $results/6_final.odb $results/6_final.spef] {
        if {![file exists $file]} {
            puts stderr "$name: $file is missing"
            exit 1
        }
    }
    read_db $results/6_final.odb
}
