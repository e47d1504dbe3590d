#!/usr/bin/env tclsh
# Runs every tests/*_test.tcl and totals their counts

set here [file dirname [file normalize [info script]]]

# Expected misses, one "name: reason" a line
set known [dict create]
set known_file [file join $here known_misses.txt]
if {![file isfile $known_file]} {
    puts "ERROR $known_file is missing"
    exit 1
}
set channel [open $known_file r]
set line_number 0
foreach line [split [read $channel] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+):\s+(\S.*)$} $line -> name reason]} {
        puts "ERROR known_misses.txt:$line_number: expected \"name: reason\", got \"$line\""
        exit 1
    }
    dict set known $name $reason
}
close $channel

set files [lsort [glob -nocomplain -directory $here *_test.tcl]]
if {[llength $files] == 0} {
    puts "ERROR no *_test.tcl files in $here"
    exit 1
}

set total_passed 0
set total_failed 0
set broken 0
set seen {}
foreach file $files {
    set label [file tail $file]
    puts "== $label"
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "abnormal ($message)"}]
    }
    set output [string trimright $output]
    if {$output ne ""} {
        puts $output
    }

    # A file that exits 1 has misses, anything else that is not 0 crashed
    set last [lindex [split $output \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        puts "CRASH $label: exit status $status, last line is not a count"
        incr broken
        continue
    }
    if {!($status == 0 || ($status == 1 && $failed > 0))} {
        puts "CRASH $label: exit status $status with $failed failed"
        incr broken
    }
    incr total_passed $passed
    incr total_failed $failed

    set misses 0
    foreach line [split $output \n] {
        if {![regexp {^MISS (.+?): } $line -> name]} {
            continue
        }
        incr misses
        lappend seen $name
        if {![dict exists $known $name]} {
            puts "UNEXPECTED $label: $name"
            incr broken
        }
    }
    if {$misses != $failed} {
        puts "UNEXPECTED $label: $failed failed but $misses MISS lines"
        incr broken
    }
}

foreach name [dict keys $known] {
    if {$name ni $seen} {
        puts "NOTE $name is listed in known_misses.txt but did not miss"
    }
}

puts "$total_passed passed, $total_failed failed"
exit [expr {$broken > 0}]
