# ----------------------------------------------------------------------------
# timing.tcl  routed timing and electrical checks at one corner
# ----------------------------------------------------------------------------
foreach name {LIBERTY ODB SPEF SDC} {
    if {![info exists ::env(TIMING_$name)] || ![file readable $::env(TIMING_$name)]} {
        puts "timing: TIMING_$name is unset or unreadable"
        exit 1
    }
}

# ============================================================================
# Design and parasitics
# ============================================================================
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_spef    $::env(TIMING_SPEF)

# The SDC measures the tree with the parasitics in place. Its set_load then
# counts only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# ============================================================================
# Reports
# ============================================================================
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -from [get_ports DOUT] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ============================================================================
# Figures for the driver
# ============================================================================
puts "result setup [format %.4f [worst_slack -max]]"
puts "result hold [format %.4f [worst_slack -min]]"
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_capacitance [sta::max_capacitance_violation_count]"
puts "result max_fanout [sta::max_fanout_violation_count]"
puts "result antenna [check_antennas]"
