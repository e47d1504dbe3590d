# Pedestal against dark current from the pedestal_dark runs, written as doc/pedestal_sweep.rst
source [file join [file dirname [info script]] sim_records.tcl]

namespace eval sweep {
    variable bench pedestal_dark
}

# Runs of one corner as a dict from dark current (uA) to the run's folder.
# signoff names a folder after its point, such as tt_dark_4.0.
proc sweep::corner_runs {output corner} {
    variable bench
    set base [file join $output spec $bench]
    set runs [dict create]
    foreach folder [glob -nocomplain -directory $base -type d ${corner}_dark_*] {
        if {![regexp "^${corner}_dark_(.+)\$" [file tail $folder] -> text]} {
            error "unexpected run folder $folder"
        }
        set dark [records::number $text $folder]
        if {[dict exists $runs $dark]} {
            error "two runs at $dark uA dark at $corner under $base"
        }
        dict set runs $dark $folder
    }
    return $runs
}

# Figures at each corner and dark current: a dict from corner to a dict from
# dark current to {signed magnitude rt}, or "" for a run that gave no figures
proc sweep::results {output corners darks} {
    set results [dict create]
    foreach corner $corners {
        set runs [corner_runs $output $corner]
        foreach dark $darks {
            set key [records::number $dark "dark current"]
            set found ""
            dict for {value folder} $runs {
                if {$value == $key} {
                    set found $folder
                }
            }
            if {$found eq ""} {
                error "no run of $corner at $dark uA dark under [file join $output spec]"
            }
            set figures [records::figures $found]
            set entry ""
            if {$figures ne ""} {
                foreach name {pedestal_signed_na pedestal_na rt_kohm} {
                    if {![dict exists $figures $name]} {
                        error "[file join $found post.log]: no $name"
                    }
                }
                set entry [list [dict get $figures pedestal_signed_na] [dict get $figures pedestal_na] [dict get $figures rt_kohm]]
                set conditions [records::conditions [file join $found run.sp]]
                if {![info exists ran_at($corner)]} {
                    set ran_at($corner) $conditions
                } elseif {$ran_at($corner) ne $conditions} {
                    error "$found ran at $conditions, other runs at $corner at $ran_at($corner)"
                }
            }
            dict set results $corner $key $entry
        }
    }
    return $results
}

proc sweep::document {results corners darks options output} {
    set header {{Dark current (uA)}}
    foreach corner $corners {
        lappend header "$corner (nA)"
    }
    set lines {}
    set failed 0
    set worst ""
    foreach dark $darks {
        set key [records::number $dark "dark current"]
        set line [list [format %g $key]]
        foreach corner $corners {
            set entry [dict get $results $corner $key]
            if {$entry eq ""} {
                lappend line "no figures"
                incr failed
                continue
            }
            lassign $entry signed magnitude
            lappend line [format %.1f $signed]
            if {$worst eq "" || $magnitude > [lindex $worst 0]} {
                set worst [list $magnitude $corner $key]
            }
        }
        lappend lines $line
    }
    set rt_lines {}
    foreach corner $corners {
        set rts {}
        dict for {key entry} [dict get $results $corner] {
            if {$entry ne ""} {
                lappend rts [lindex $entry 2]
            }
        }
        if {[llength $rts] > 0} {
            lappend rt_lines [list $corner [format %.2f [tcl::mathfunc::min {*}$rts]] [format %.2f [tcl::mathfunc::max {*}$rts]]]
        }
    }

    set text "Pedestal against dark current\n=============================\n\n"
    append text "The pedestal bench is run with its dark current as a parameter, on nominal devices with no\n"
    append text "mismatch samples, at the corners tt, slow and fast. Each run samples the dark current, holds it\n"
    append text "for 10 us and reads at zero signal, and the pedestal is referred to the input by the\n"
    append text "transimpedance of the same run. [records::netlist_sentence [list $output]]\n"
    append text "Values are the signed pedestal in nA. The specification's limit is 200 nA in magnitude with\n"
    append text "10 uA of dark current sampled. Written by scripts/pedestal_sweep_table.tcl.\n\n"
    append text [records::list_table $header $lines]
    append text "\n\n"
    if {$worst ne ""} {
        lassign $worst magnitude corner dark
        append text "The largest magnitude is [format %.1f $magnitude] nA, at $corner with [format %g $dark] uA of dark current.\n"
    }
    if {$failed > 0} {
        append text "$failed runs gave no figures and are marked in the table.\n"
    }
    append text "The transimpedance of the same runs, from the 10 uA step after the read, in kOhm:\n\n"
    append text [records::list_table {Corner Least Greatest} $rt_lines]
    append text "\n\n.. image:: pedestal_sweep.png\n   :alt: signed pedestal against dark current at tt, slow and fast\n\n"
    append text [records::run_section $options]
    return [list $text $failed]
}

proc sweep::main {arguments} {
    lassign [records::options $arguments {runs corners darks date revision command out}] options rest
    if {[llength $rest] > 0} {
        error "unexpected arguments: $rest"
    }
    records::require_run $options
    set corners [dict get $options corners]
    set darks [dict get $options darks]
    if {[llength $corners] == 0 || [llength $darks] == 0} {
        error "no corners or no dark currents given"
    }
    set output [dict get $options runs]
    set results [results $output $corners $darks]
    lassign [document $results $corners $darks $options $output] text failed
    records::write_file [dict get $options out] $text
    if {$failed > 0} {
        puts stderr "$failed runs gave no figures, see [dict get $options out]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "pedestal_sweep_table: $message"
        exit 2
    }
}
