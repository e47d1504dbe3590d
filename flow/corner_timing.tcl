# Timing of the routed sequencer at one corner, as scripts/flow.tcl runs it

# The flow's own reports take the worst of both corners together, so each
# corner is timed here in a session of its own.
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set liberty [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $liberty]

# Design and parasitics
read_liberty $liberty
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]

# Constraints
# The SPEF is read again after the SDC, because a load set after the
# parasitics is not timed until they are read anew.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
read_spef [file join $results 6_final.spef]

# Report
set report $::env(FLOW_REPORT)
set channel [open $report w]
puts $channel "corner $corner"
puts $channel "liberty $liberty"
puts $channel "design [file join $results 6_final.odb]"
puts $channel "parasitics [file join $results 6_final.spef]"
close $channel
report_parasitic_annotation >> $report
foreach {section side} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n== $section"
    close $channel
    report_worst_slack -$side -digits 3 >> $report
    report_checks -path_delay $side -format full_clock_expanded -digits 3 >> $report
}
