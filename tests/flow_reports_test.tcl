# Tests for scripts/flow_reports.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts flow_reports.tcl]
set cases [file join $here cases flow]

proc expect_error {what pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave \"$message\" instead of an error"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "$what failed with \"$message\", expected a message matching /$pattern/"
    }
}

proc slack {file corner section} {
    flow_reports::worst_slack [file join $::cases $file] $corner $section
}

proc violations {report metrics} {
    flow_reports::route_violations [file join $::cases $report] [file join $::cases $metrics]
}

# Known answers
case slack_negative_setup {
    expect_equal "setup at slow" [slack timing_slow.rpt slow setup] -0.250
}
case slack_hold_apart_from_setup {
    expect_equal "hold at slow" [slack timing_slow.rpt slow hold] -0.410
}
case slack_hold_at_fast {
    expect_equal "hold at fast" [slack timing_fast.rpt fast hold] 0.112
}
case slack_hold_section_first {
    expect_equal "setup after the hold section" [slack timing_hold_first.rpt slow setup] 2.000
    expect_equal "hold before the setup section" [slack timing_hold_first.rpt slow hold] 0.300
}
case slack_wrong_corner {
    expect_error "setup at slow from the fast report" {timed at fast, not slow} {
        slack timing_fast.rpt slow setup
    }
}
case route_three_violations {
    expect_equal "violations" [violations drc_three.rpt route_three.json] 3
}
case route_clean {
    expect_equal "violations" [violations drc_clean.rpt route_clean.json] 0
}

# Worst of unequal paths
case slack_worst_rising {
    expect_equal "worst, smaller first" [slack timing_rising.rpt slow setup] 0.700
}
case slack_worst_falling {
    expect_equal "worst, smaller last" [slack timing_falling.rpt slow setup] 0.700
}
case slack_worst_disagrees {
    expect_error "worst line against paths" {worst path has 0.500} {
        slack timing_disagree.rpt slow setup
    }
}

# Missing file, section or count
case slack_missing_file {
    expect_error "missing report" {no report} {slack timing_none.rpt slow setup}
}
case slack_missing_section {
    expect_error "missing hold section" {no hold section} {slack timing_no_hold.rpt slow hold}
}
case slack_missing_corner {
    expect_error "no corner line" {does not begin with its corner} {slack timing_no_corner.rpt slow setup}
}
case slack_no_paths {
    expect_error "infinite worst slack" {not a number} {slack timing_no_paths.rpt slow setup}
}
case route_missing_report {
    expect_error "missing DRC report" {no report} {violations drc_none.rpt route_clean.json}
}
case route_missing_count {
    expect_error "metrics without a count" {has no detailedroute__route__drc_errors} {
        violations drc_clean.rpt route_no_count.json
    }
}
case route_null_count {
    expect_error "null count" {not a count} {violations drc_clean.rpt route_null.json}
}
case route_counts_disagree {
    expect_error "three listed, none counted" {counts 0 routing violations but .* lists 3} {
        violations drc_three.rpt route_clean.json
    }
}

# Garbled lines
case slack_garbled_path {
    expect_error "garbled slack" {"0.7x0" is not a number} {slack timing_garbled.rpt slow setup}
}
case route_garbled_line {
    expect_error "split bbox line" {drc_garbled.rpt:7: cannot read} {
        violations drc_garbled.rpt route_clean.json
    }
}

# Ports
case ports_of_subcircuit {
    expect_equal "ports" [flow_reports::subckt_ports [file join $cases sequencer_cell.spice] sequencer] \
        {clk en hold pwr_on rst_n sample valid}
}
case ports_of_netlist {
    expect_equal "ports" [flow_reports::module_ports [file join $cases sequencer_final.v]] \
        {clk en hold pwr_on rst_n sample valid}
}
case ports_of_bus_subcircuit {
    expect_equal "ports" [flow_reports::subckt_ports [file join $cases sequencer_bus_cell.spice] sequencer] \
        [join {clk en hold hold_cycles_0 hold_cycles_1 hold_cycles_2 hold_cycles_3 hold_cycles_4 hold_cycles_5
               pwr_on rst_n sample track valid}]
}
case ports_of_bus_netlist {
    expect_equal "ports" [flow_reports::module_ports [file join $cases sequencer_bus_final.v]] \
        [join {clk en hold hold_cycles_0 hold_cycles_1 hold_cycles_2 hold_cycles_3 hold_cycles_4 hold_cycles_5
               pwr_on rst_n sample track valid}]
}
case ports_bus_against_scalars_differ {
    set routed [flow_reports::module_ports [file join $cases sequencer_bus_final.v]]
    set simulated [flow_reports::subckt_ports [file join $cases sequencer_cell.spice] sequencer]
    if {$routed eq $simulated} {
        error "a netlist with the mode inputs matched one without them"
    }
}
case ports_garbled_range {
    expect_error "range 5:hi" {cannot read the range} {
        flow_reports::module_ports [file join $cases sequencer_bus_garbled.v]
    }
}
case ports_missing_subcircuit {
    expect_error "no such subcircuit" {no subcircuit divider} {
        flow_reports::subckt_ports [file join $cases sequencer_cell.spice] divider
    }
}

finish
