# Figures from the reports of the stock flow and of its one-corner timing

namespace eval flow_reports {
    variable number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
}

proc flow_reports::text {file} {
    if {![file isfile $file]} {
        error "no report $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_reports::number {word where} {
    variable number
    if {![regexp "^$number\$" $word]} {
        error "$where: \"$word\" is not a number"
    }
    return $word
}

# Violations of the final detailed route
# The DRC report lists each violation and is empty for a clean route, so its
# count must agree with the router's own metric before either is believed.
proc flow_reports::route_violations {drc_report metrics} {
    set listed 0
    set line_number 0
    foreach line [split [text $drc_report] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {![regexp {^\s+(srcs:|bbox = |comment:)} $line]} {
            error "$drc_report:$line_number: cannot read \"$line\""
        }
    }

    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]*)} [text $metrics]]
    if {[llength $found] == 0} {
        error "$metrics has no detailedroute__route__drc_errors"
    }
    if {[llength $found] > 2} {
        error "$metrics gives detailedroute__route__drc_errors more than once"
    }
    set counted [lindex $found 1]
    if {![regexp {^[0-9]+$} $counted]} {
        error "$metrics: detailedroute__route__drc_errors is \"$counted\", not a count"
    }
    if {$counted != $listed} {
        error "$metrics counts $counted routing violations but $drc_report lists $listed"
    }
    return $listed
}

# Worst slack of one section (setup or hold) of a one-corner timing report
# The worst of the listed paths must agree with the timer's own worst slack.
proc flow_reports::worst_slack {report corner section} {
    set side [dict get {setup max hold min} $section]
    set lines [split [text $report] \n]
    if {![regexp {^corner (\S+)$} [lindex $lines 0] -> found_corner]} {
        error "$report does not begin with its corner"
    }
    if {$found_corner ne $corner} {
        error "$report is timed at $found_corner, not $corner"
    }

    set inside 0
    set seen 0
    set worst {}
    set paths {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set where "$report:$line_number"
        if {[regexp {^== (\S+)$} $line -> name]} {
            set inside [expr {$name eq $section}]
            if {$inside} {
                incr seen
            }
            continue
        }
        if {!$inside || ![string match -nocase *slack* $line]} {
            continue
        }
        if {[regexp "^worst slack $side (\\S+)\$" $line -> value]} {
            if {$worst ne ""} {
                error "$where: a second worst slack in the $section section"
            }
            set worst [number $value $where]
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> value verdict]} {
            number $value $where
            if {$verdict eq "MET" ? $value < 0 : $value > 0} {
                error "$where: slack $value marked $verdict"
            }
            lappend paths $value
        } else {
            error "$where: cannot read \"$line\""
        }
    }

    if {$seen == 0} {
        error "$report has no $section section"
    }
    if {$seen > 1} {
        error "$report has $seen $section sections"
    }
    if {$worst eq ""} {
        error "$report gives no worst $section slack"
    }
    if {[llength $paths] == 0} {
        error "$report lists no $section path"
    }
    set least [tcl::mathfunc::min {*}$paths]
    if {abs($least - $worst) > 0.0015} {
        error "$report: worst $section slack $worst, but its worst path has $least"
    }
    return $least
}

# Signal ports of a SPICE subcircuit, supplies left out
proc flow_reports::subckt_ports {netlist cell} {
    set text [string map {"\n+" " "} [text $netlist]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    return [lsort [lsearch -all -inline -not -regexp $ports {^(vdd|vss|vcc|gnd)}]]
}

# Ports of a flat gate-level Verilog netlist
# A bus gives one name a bit, name_0 and on, as the SPICE writer names them.
proc flow_reports::module_ports {verilog} {
    set ports [regexp -all -inline -line {^\s*(?:input|output|inout)\s+(\[[^]]*\]\s*)?(\w+)\s*;} [text $verilog]]
    set names {}
    foreach {line range name} $ports {
        if {$range eq ""} {
            lappend names $name
            continue
        }
        if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*$} $range -> high low]} {
            error "$verilog: cannot read the range \"[string trim $range]\" of $name"
        }
        for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
            lappend names ${name}_$bit
        }
    }
    if {[llength $names] == 0} {
        error "$verilog declares no port"
    }
    return [lsort $names]
}
