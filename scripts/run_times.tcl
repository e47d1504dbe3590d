# Wall time of every simulation run under a sign-off folder, from its deck and log times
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
            lappend found $folder
        }
    }
    return $found
}

set rows {}
foreach folder [runs $top] {
    set seconds [expr {[file mtime [file join $folder run.log]] - [file mtime [file join $folder run.sp]]}]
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
