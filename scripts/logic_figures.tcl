# Counts printed by the logic bench's testbenches, added over the netlists

namespace eval logic {}

# The one "name = N" line of a log, N a whole number
proc logic::count {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] != 1} {
        error "$name is printed [llength $lines] times, expected once"
    }
    set line [lindex $lines 0]
    if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*$" $line -> digits]} {
        error "garbled count: \"[string trim $line]\""
    }
    scan $digits %d value
    return $value
}

# The one "name = X" line of a log, X a finite number
proc logic::real_value {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] != 1} {
        error "$name is printed [llength $lines] times, expected once"
    }
    set line [lindex $lines 0]
    if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
            || ![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "garbled value: \"[string trim $line]\""
    }
    return $value
}

# One frame run: failures, frames and track frames, checked against the plan
# Every counted failure prints one FAIL line, so the two must agree.
proc logic::frame_run {text planned} {
    set failures [count $text failures]
    set frames [count $text frames]
    set plan [count $text frames_planned]
    set tracks [count $text track_frames]
    if {$plan != $planned} {
        error "the testbench planned $plan frames, the bench $planned"
    }
    if {$frames < $planned} {
        error "$frames of $planned planned frames ran"
    }
    if {$tracks == 0} {
        error "no track frame ran"
    }
    set lines [regexp -all -line {^FAIL } $text]
    if {$lines != $failures} {
        error "failures = $failures but $lines FAIL lines"
    }
    return [dict create failures $failures frames $frames track_frames $tracks]
}

# One reset run: unknown outputs, checked against its UNKNOWN lines
# The outputs are judged after every clock edge and at every change of their own, and
# a run that saw no change never moved en between edges.
proc logic::reset_run {text} {
    set unknown [count $text reset_unknown]
    set edges [count $text reset_edges]
    set changes [count $text reset_changes]
    if {$edges == 0} {
        error "the reset test judged no clock edge"
    }
    if {$changes == 0} {
        error "the reset test judged no output change"
    }
    set lines [regexp -all -line {^UNKNOWN } $text]
    if {$lines != $unknown} {
        error "reset_unknown = $unknown but $lines UNKNOWN lines"
    }
    return $unknown
}

# Figures of the bench, from {label log ...} of the frame runs and of the reset runs
proc logic::figures {frame_logs reset_logs planned} {
    if {[llength $frame_logs] == 0 || [llength $reset_logs] == 0} {
        error "no runs to add"
    }
    set figures {}
    set failures 0
    foreach {label text} $frame_logs {
        if {[catch {frame_run $text $planned} run]} {
            error "$label frames: $run"
        }
        lappend figures frames_$label [dict get $run frames]
        lappend figures track_frames_$label [dict get $run track_frames]
        lappend figures failures_$label [dict get $run failures]
        incr failures [dict get $run failures]
    }
    lappend figures frames_planned $planned failures $failures

    set totals [dict create]
    set unknown 0
    foreach {label text} $reset_logs {
        if {[catch {reset_run $text} count]} {
            error "$label reset: $count"
        }
        dict incr totals $label $count
        incr unknown $count
    }
    dict for {label count} $totals {
        lappend figures reset_unknown_$label $count
    }
    lappend figures reset_unknown $unknown
    return $figures
}
