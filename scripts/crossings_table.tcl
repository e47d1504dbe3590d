# Every figure of the corner-crossing runs, written as doc/crossings.rst
source [file join [file dirname [info script]] sim_records.tcl]

namespace eval crossings {}

# The runs of one bench at one crossing: a list of {folder figures}, one a
# sample, in sample order, and the signoff output folder that holds them
proc crossings::bench_runs {root crossing bench} {
    set found {}
    foreach output [lsort [glob -nocomplain -directory [file join $root $crossing] -type d *]] {
        set folder [file join $output spec $bench]
        if {![file isdirectory $folder]} {
            continue
        }
        set runs {}
        if {[file isdirectory [file join $folder $crossing]]} {
            lappend runs 0 [file join $folder $crossing]
        }
        foreach run [glob -nocomplain -directory $folder -type d ${crossing}_sample_*] {
            if {![regexp {_sample_(\d+)$} $run -> sample]} {
                error "unexpected run folder $run"
            }
            lappend runs $sample $run
        }
        if {[llength $runs] > 0} {
            lappend found [list $output $runs]
        }
    }
    if {[llength $found] == 0} {
        error "no runs of $bench at $crossing under [file join $root $crossing]"
    }
    if {[llength $found] > 1} {
        error "runs of $bench at $crossing in more than one output folder: [join [lmap item $found {lindex $item 0}] {, }]"
    }
    lassign [lindex $found 0] output runs
    set ordered {}
    foreach {sample run} [lsort -stride 2 -integer -index 0 $runs] {
        lappend ordered [list $run [records::figures $run]]
    }
    return [list $output $ordered]
}

proc crossings::number {value} {
    return [format %.4g $value]
}

# One cell: the value, or its range over samples, and the row's verdict
proc crossings::cell {runs name statuses} {
    set values {}
    set failed 0
    foreach run $runs {
        lassign $run folder figures
        if {$figures eq ""} {
            incr failed
        } elseif {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        }
    }
    set count [llength $runs]
    set parts {}
    if {$failed == $count} {
        lappend parts failed
    } else {
        if {$failed > 0} {
            lappend parts "$failed of $count runs failed"
        }
        if {[llength $values] == 0} {
            lappend parts "not printed"
        } else {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            if {[llength $values] > 1 && $low != $high} {
                lappend parts "[number $low] to [number $high]"
            } else {
                lappend parts [number $low]
            }
        }
    }
    lappend parts {*}$statuses
    return [join $parts ", "]
}

proc crossings::main {arguments} {
    lassign [records::options $arguments {config runs benches crossings date revision command out}] options rest
    if {[llength $rest] > 0} {
        error "unexpected arguments: $rest"
    }
    records::require_run $options
    set root [dict get $options runs]
    set benches [dict get $options benches]
    set crossing_names [dict get $options crossings]
    if {[llength $benches] == 0 || [llength $crossing_names] == 0} {
        error "no benches or no crossings given"
    }
    set spec_rows [records::spec_rows [dict get $options config]]

    # runs, verdicts and conditions at each crossing
    set failures {}
    set outputs {}
    foreach crossing $crossing_names {
        set conditions ""
        foreach bench $benches {
            lassign [bench_runs $root $crossing $bench] output runs
            if {$output ni $outputs} {
                lappend outputs $output
            }
            set runs_of($crossing,$bench) $runs
            foreach run $runs {
                lassign $run folder figures
                set here [records::conditions [file join $folder run.sp]]
                if {$conditions eq ""} {
                    set conditions $here
                } elseif {$here ne $conditions} {
                    error "$folder ran at $here, other runs at $crossing at $conditions"
                }
                if {$figures eq ""} {
                    lappend failures $folder
                }
            }
            set table [records::table [file join $output spec table.md]]
            foreach row $spec_rows {
                if {![string match $bench.* [dict get $row figure]]} {
                    continue
                }
                set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
                if {![dict exists $table $about]} {
                    error "[file join $output spec table.md] has no row \"$about\""
                }
                set entry [dict get $table $about]
                set name [lindex [split [dict get $row figure] .] 1]
                lappend status_of($crossing,$bench.$name) [records::short_status [dict get $entry status]]
                if {![info exists limit_of($bench.$name)]} {
                    set limit_of($bench.$name) [string trim "[dict get $entry limit] [dict get $entry unit]"]
                }
            }
        }
        set conditions_of($crossing) $conditions
    }

    # figures in the order the benches print them
    set figures {}
    foreach bench $benches {
        foreach crossing $crossing_names {
            foreach run $runs_of($crossing,$bench) {
                lassign $run folder printed
                if {$printed ne ""} {
                    foreach name [dict keys $printed] {
                        if {"$bench.$name" ni $figures} {
                            lappend figures $bench.$name
                        }
                    }
                }
            }
        }
        foreach row $spec_rows {
            set figure [dict get $row figure]
            if {[string match $bench.* $figure] && $figure ni $figures} {
                lappend figures $figure
            }
        }
    }

    set condition_rows {}
    foreach crossing $crossing_names {
        set conditions $conditions_of($crossing)
        lappend condition_rows [list $crossing [dict get $conditions process] [dict get $conditions passives] \
            [dict get $conditions vdd] [dict get $conditions vddd] [dict get $conditions temp]]
    }

    set rows {}
    foreach figure $figures {
        lassign [split $figure .] bench name
        set row [list "``$figure``" [expr {[info exists limit_of($figure)] ? $limit_of($figure) : ""}]]
        foreach crossing $crossing_names {
            set statuses [expr {[info exists status_of($crossing,$figure)] ? $status_of($crossing,$figure) : {}}]
            lappend row [cell $runs_of($crossing,$bench) $name $statuses]
        }
        lappend rows $row
    }

    set text "Corner crossings\n================\n\n"
    append text "The sign-off corners pair slow MOS with the cold end and the low supply, and fast MOS with the\n"
    append text "hot end and the high supply. The crossings below take the other combinations that the\n"
    append text "specification's ranges allow, and set the passives against the transistors. Each block's shortest\n"
    append text "bench runs once at every crossing and the pedestal runs 5 fixed-seed mismatch samples. These runs\n"
    append text "are made outside CI. [records::netlist_sentence $outputs]\n\n"
    append text [records::list_table {Crossing Process Passives {vdd (V)} {vddd (V)} {Temperature (C)}} $condition_rows]
    append text "\n\n"
    append text "Each cell holds the figure as its bench printed it, or its range over the samples. Where the\n"
    append text "figure has a row in the sign-off configuration, the Limit column gives the row's bound and the\n"
    append text "cell ends with signoff's verdict at that crossing. A run that gave no figures is marked failed.\n\n"
    append text [records::list_table [list Figure Limit {*}$crossing_names] $rows]
    append text "\n\n"
    if {[llength $failures] > 0} {
        append text "Runs that gave no figures:\n\n"
        foreach folder $failures {
            append text "- ``$folder``\n"
        }
        append text \n
    }
    append text [records::run_section $options]
    records::write_file [dict get $options out] $text

    if {[llength $failures] > 0} {
        puts stderr "[llength $failures] runs gave no figures, see [dict get $options out]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings_table: $message"
        exit 2
    }
}
