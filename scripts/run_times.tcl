# Wall time of every simulation run under a sign-off folder, from the times of its deck or
# command line and of its log
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/run_times.tcl FOLDER"
    exit 2
}
set top [lindex $argv 0]

proc runs {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[runs $entry]
        } elseif {[file tail $entry] eq "run.log" && [file exists [file join $folder run.sp]]} {
            lappend found [list $folder run.sp run.log]
        } elseif {[file tail $entry] eq "command.log" && [file exists [file join $folder command.log.cmd]]} {
            lappend found [list $folder command.log.cmd command.log]
        }
    }
    return $found
}

set rows {}
foreach run [runs $top] {
    lassign $run folder start end
    set seconds [expr {[file mtime [file join $folder $end]] - [file mtime [file join $folder $start]]}]
    lappend rows [list [string range $folder [string length $top]+1 end] $seconds]
}
if {[llength $rows] == 0} {
    puts stderr "no simulation runs under $top"
    exit 1
}

set total 0
foreach row [lsort -integer -decreasing -index 1 $rows] {
    lassign $row name seconds
    puts [format "%6d s  %s" $seconds $name]
    incr total $seconds
}
puts [format "%6d s  in %d runs" $total [llength $rows]]
