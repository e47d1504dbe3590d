# Flow bench: the stock OpenROAD flow on the sequencer, then its figures

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

set work [file join $root build flow]
set reports [file join $work reports ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]
set results [file join $work results ihp-sg13g2 sequencer base]

# Flow
set started [clock milliseconds]
if {[catch {exec tclsh [file join $root scripts flow.tcl] >@ stdout 2>@ stderr}]} {
    fail "the flow script failed"
}
puts "flow bench: flow and timing took [expr {([clock milliseconds] - $started) / 1000}] s"
puts "flow bench: note that both corners are timed on the flow's one nominal SPEF; no corner extraction was run"

# Figures
# The routed block must be the cell that the other benches simulate, so its
# ports are held against the netlist that signoff hands us.
if {[catch {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set simulated [flow_reports::subckt_ports $::env(SIGNOFF_NETLIST) sequencer]
    set routed [flow_reports::module_ports [file join $results 6_final.v]]
    if {$simulated ne $routed} {
        error "the routed sequencer has ports {$routed}, the simulated one {$simulated}"
    }
    set violations [flow_reports::route_violations \
        [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json]]
    set setup [flow_reports::worst_slack [file join $work timing_slow.rpt] slow setup]
    set hold [flow_reports::worst_slack [file join $work timing_fast.rpt] fast hold]
} message]} {
    fail $message
}

puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
