# ==============================================================================
# pelmdll_ctrl.sdc    Constraints of the controller (ps, fF)
# ==============================================================================

# ---- Clocks --------------------------------------------------------------------

create_clock -name ref -period 4000 [get_ports ref]
create_clock -name tc  -period 1250 [get_ports tc]
set_clock_uncertainty 25 [all_clocks]

# The flow sets clock_tree_built once the tree is in, and this file is read
# again then, so the clocks must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Inputs --------------------------------------------------------------------

set ref_inputs [get_ports {paddr* psel penable pwrite pwdata*}]
set_input_delay  1600 -clock ref $ref_inputs
set_input_delay  1600 -clock ref [get_ports {rst_n hit}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]

# ---- Outputs -------------------------------------------------------------------

# Codes, pump and injection enables and preset leave on the falling edge of
# ref and must reach the analog top a quarter period before the next rising
# edge, which loads them. The preset of a ratio change rises on the rising
# edge instead, and the same delay holds it with half a period to spare.
set falling_outputs [get_ports {ratio* band* pump_en inj_en preset}]
set rising_outputs  [get_ports {prdata* restart pd clk_en lock error ref_lost}]
set_output_delay 1000 -clock ref $falling_outputs
set_output_delay 1600 -clock ref $rising_outputs
set_load 4 [all_outputs]

# ---- Crossings -----------------------------------------------------------------

# Asynchronous assertion, release synchronised in each domain
set_false_path -from [get_ports rst_n]

# hit comes from the sampler clocked by refpd, untimed against ref
set_false_path -from [get_ports hit] -to [get_pins {hit_sync.first*/D}]

# Single-bit flags from tc into the ref synchronisers
set_false_path -from [get_clocks tc] -to [get_pins {lost_sync.first*/D}]
set_false_path -from [get_clocks tc] -to [get_pins {gap_sync.first*/D}]

# Single-bit flags from ref into the tc synchronisers
set_false_path -from [get_clocks ref] -to [get_pins {watchdog.ack_sync.first*/D}]
set_false_path -from [get_clocks ref] -to [get_pins {watchdog.locked_sync.first*/D}]

# Gray counts may skew by less than the sampling period, so one bit moves at a time
set_max_delay 1250 -ignore_clock_latency -from [get_clocks tc] -to [get_pins {tc_sync.first*/D}]
set_max_delay 4000 -ignore_clock_latency -from [get_clocks ref] -to [get_pins {watchdog.ref_sync.first*/D}]
set_false_path -hold -from [get_clocks tc] -to [get_pins {tc_sync.first*/D}]
set_false_path -hold -from [get_clocks ref] -to [get_pins {watchdog.ref_sync.first*/D}]

# The watchdog cuts pump, injection and the tile clock without a ref edge
set_false_path -from [get_clocks tc] -to [get_ports {inj_en pump_en clk_en ref_lost}]
