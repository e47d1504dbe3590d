# Antenna verdict on one block from the kit's KLayout deck, run with --antenna_only

namespace eval antenna {}

proc antenna::text {file what} {
    if {![file isfile $file]} {
        error "no $what $file"
    }
    if {[catch {open $file r} channel]} {
        error "cannot read $what $file: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what $file is empty"
    }
    return $text
}

# The deck logs this line once its last rule has run
proc antenna::finished {log} {
    if {![string match "*Completed running Antenna checks*" [text $log log]]} {
        error "$log: the antenna run did not finish"
    }
}

proc antenna::element {text tag where} {
    if {![regexp "<$tag>(\[^<\]*)</$tag>" $text -> value]} {
        error "$where has no $tag"
    }
    return $value
}

# Violations by rule in a report database (.lyrdb). A report that is cut short, holds
# anything but items in its item list or names a rule it does not declare is refused.
proc antenna::violations {report cell} {
    set text [string trim [text $report report]]
    if {![string match "<?xml*" $text] || ![regexp {<report-database>(.*)</report-database>$} $text -> body]} {
        error "$report is not a whole report database"
    }
    if {![string match "*antenna*" [element $body generator $report]]} {
        error "$report does not come from the antenna deck"
    }
    set top [element $body top-cell $report]
    if {$top ne $cell} {
        error "$report is on cell \"$top\", not \"$cell\""
    }

    set first [string first <items> $body]
    set last [string last </items> $body]
    if {$first < 0 || $last < $first} {
        error "$report has no item list"
    }
    set rules [regexp -all -inline {<category>\s*<name>([^<]+)</name>} [string range $body 0 $first]]
    set counts [dict create]
    foreach {- rule} $rules {
        dict set counts $rule 0
    }
    if {[dict size $counts] == 0} {
        error "$report declares no rules"
    }

    set items [string range $body [expr {$first + [string length <items>]}] [expr {$last - 1}]]
    set at 0
    while {[regexp -start $at -indices {\S} $items found]} {
        set start [lindex $found 0]
        set end [string first </item> $items $start]
        if {[string range $items $start [expr {$start + 5}]] ne "<item>" || $end < 0} {
            error "$report: cannot read the item list at \"[string range $items $start [expr {$start + 40}]]\""
        }
        set item [string range $items $start $end]
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule] || ![dict exists $counts $rule]} {
            error "$report: an item has no rule that the report declares"
        }
        dict incr counts $rule
        set at [expr {$end + [string length </item>]}]
    }
    return $counts
}

proc antenna::main {arguments} {
    set options [dict create]
    foreach {flag value} $arguments {
        if {$flag ni {--cell --report --log} || $value eq ""} {
            error "usage: antenna.tcl --cell CELL --report RUN_DIR/GDS_CELL_antenna.lyrdb --log DECK_LOG"
        }
        dict set options $flag $value
    }
    if {[dict size $options] != 3} {
        error "usage: antenna.tcl --cell CELL --report RUN_DIR/GDS_CELL_antenna.lyrdb --log DECK_LOG"
    }
    set cell [dict get $options --cell]
    finished [dict get $options --log]
    set counts [violations [dict get $options --report] $cell]

    set found {}
    set total 0
    dict for {rule count} $counts {
        if {$count > 0} {
            lappend found "$rule ($count)"
            incr total $count
        }
    }
    if {$total == 0} {
        puts "antenna: $cell clean under [dict size $counts] rules"
        return 0
    }
    puts "antenna: $cell has $total violations: [join $found {, }]"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antenna::main $argv} status]} {
        puts stderr "antenna: $status"
        exit 2
    }
    exit $status
}
