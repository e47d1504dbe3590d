# Case bookkeeping shared by the tests/*_test.tcl files

set passed 0
set failed 0

proc case {name body} {
    if {[catch {uplevel 1 $body} reason]} {
        puts "MISS $name: [string map {\n " / "} $reason]"
        incr ::failed
    } else {
        puts "pass $name"
        incr ::passed
    }
}

proc expect_equal {what got want} {
    if {$got ne $want} {
        error "$what is \"$got\", expected \"$want\""
    }
}

proc expect_near {what got want tolerance} {
    if {!([string is double -strict $got] && abs($got - $want) <= $tolerance)} {
        error "$what is $got, expected $want within $tolerance"
    }
}

# An empty scratch folder under TMPDIR, removed by finish
proc scratch_folder {label} {
    set channel [file tempfile path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $label]]
    close $channel
    file delete $path
    file mkdir $path
    set ::scratch $path
    return $path
}

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc text_of {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and output of a Tcl script run apart
proc run_tclsh {script args} {
    if {![catch {exec tclsh $script {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "cannot run $script: $output"
    }
    return [list [lindex $code 2] $output]
}

proc finish {} {
    if {[info exists ::scratch]} {
        file delete -force $::scratch
    }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
