# Pedestal spread over mismatch samples, written as doc/mismatch.rst
source [file join [file dirname [info script]] sim_records.tcl]

namespace eval mismatch {}

# Signed and absolute pedestal of every sample at one corner. Samples whose
# run gave no figures are counted, never dropped silently.
proc mismatch::corner {corner folder samples} {
    set signed {}
    set failed {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set run [file join $folder spec pedestal ${corner}_sample_$sample]
        if {![file isdirectory $run]} {
            error "no run folder $run"
        }
        set figures [records::figures $run]
        if {$figures eq ""} {
            lappend failed $sample
            continue
        }
        foreach name {pedestal_na pedestal_signed_na} {
            if {![dict exists $figures $name]} {
                error "$run/post.log has no $name"
            }
        }
        set magnitude [dict get $figures pedestal_na]
        set value [dict get $figures pedestal_signed_na]
        if {abs(abs($value) - $magnitude) > 1e-9 * max(1.0, $magnitude)} {
            error "$run/post.log: pedestal_na $magnitude is not the magnitude of pedestal_signed_na $value"
        }
        dict set signed $sample $value
    }
    if {[file exists [file join $folder spec pedestal ${corner}_sample_[expr {$samples + 1}]]]} {
        error "$folder holds more than $samples samples at $corner"
    }

    # signoff's own values must agree with the post logs
    set judged [judged_values $folder $corner]
    if {[llength $failed] == 0} {
        if {[lsort -integer [dict keys $judged]] ne [lsort -integer [dict keys $signed]]} {
            error "$folder/spec/values.csv holds samples [lsort -integer [dict keys $judged]] at $corner, the runs gave 1 to $samples"
        }
    }
    dict for {sample value} $judged {
        if {![dict exists $signed $sample]} {
            error "$folder/spec/values.csv has sample $sample at $corner, whose run gave no figures"
        }
        if {abs($value - abs([dict get $signed $sample])) > 1e-6 * max(1.0, $value)} {
            error "$folder/spec/values.csv has $value for sample $sample at $corner, post.log [dict get $signed $sample]"
        }
    }

    set rows [records::table [file join $folder spec table.md]]
    if {[dict size $rows] != 1} {
        error "$folder/spec/table.md has [dict size $rows] rows, the pedestal run makes one"
    }
    set status [dict get [lindex [dict values $rows] 0] status]
    return [dict create signed [dict values $signed] failed $failed status $status folder $folder]
}

proc mismatch::judged_values {folder corner} {
    set values [dict create]
    foreach entry [records::values_csv [file join $folder spec values.csv]] {
        lassign $entry row where value - - place
        if {$row ne "pedestal"} {
            continue
        }
        if {![regexp "^[string map {. \\.} $corner] sample (\\d+)\$" $where -> sample]} {
            error "$place: \"$where\" is not a sample of $corner"
        }
        dict set values $sample [records::number $value $place]
    }
    return $values
}

# Mean, sample standard deviation and the value of largest magnitude
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, at least 2 are needed for a spread"
    }
    set sum 0.0
    set worst [lindex $values 0]
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}] $worst]
}

proc mismatch::format_na {value} {
    return [format %.1f $value]
}

proc mismatch::document {results options} {
    set samples [dict get $options samples]
    set aim [dict get $options aim]
    set rows {}
    dict for {corner result} $results {
        set signed [dict get $result signed]
        set failed [dict get $result failed]
        set count [llength $signed]
        set row [list $corner "$count of $samples"]
        if {$count >= 2} {
            lassign [statistics $signed] mean sigma worst
            lassign [statistics [lmap value $signed {expr {abs($value)}}]] mean_abs sigma_abs worst_abs
            lappend row {*}[lmap value [list $mean $sigma $worst $mean_abs $sigma_abs $worst_abs] {format_na $value}]
            lappend row [expr {$count == $samples && $worst_abs <= $aim ? "within" : "over"}]
        } else {
            lappend row - - - - - - over
        }
        lappend row [records::short_status [dict get $result status]]
        lappend rows $row
    }
    set header {Corner Samples Mean Sigma Worst {Mean of magnitude} {Sigma of magnitude} {Worst magnitude} Aim {Pedestal row}}

    set text "Pedestal over mismatch\n======================\n\n"
    append text "The residual pedestal is the zero-signal read after 10 uA of dark current has been sampled\n"
    append text "and held for 10 us, referred to the input by the transimpedance of the same run. Here the\n"
    append text "pedestal bench runs $samples fixed-seed mismatch samples at each corner.\n"
    append text "[records::netlist_sentence [dict values [dict map {corner result} $results {dict get $result folder}]]]\n"
    append text "The specification's limit is 200 nA for every sample, and the design aims at a worst magnitude of\n"
    append text "$aim nA or less. Sigma is the sample standard deviation, worst is the value of largest magnitude,\n"
    append text "and a sample whose run gave no figures is left out of the statistics and counted apart.\n"
    append text "Values are in nA.\n\n"
    append text [records::list_table $header $rows]
    append text "\n\n"

    set failures {}
    dict for {corner result} $results {
        if {[llength [dict get $result failed]] > 0} {
            lappend failures "$corner (samples [join [dict get $result failed] {, }])"
        }
    }
    if {[llength $failures] > 0} {
        append text "Runs that gave no figures: [join $failures {; }].\n\n"
    }

    append text [records::run_section $options]
    return $text
}

proc mismatch::main {arguments} {
    lassign [records::options $arguments {samples aim date revision command out}] options runs
    records::require_run $options
    set samples [dict get $options samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "--samples must be an integer of at least 2, not \"$samples\""
    }
    records::number [dict get $options aim] --aim
    if {[llength $runs] == 0} {
        error "no CORNER=FOLDER arguments"
    }
    set results [dict create]
    foreach run $runs {
        if {![regexp {^(\w+)=(.+)$} $run -> corner folder]} {
            error "\"$run\" is not CORNER=FOLDER"
        }
        dict set results $corner [corner $corner $folder $samples]
    }
    records::write_file [dict get $options out] [document $results $options]

    set failed 0
    dict for {corner result} $results {
        incr failed [llength [dict get $result failed]]
    }
    if {$failed > 0} {
        puts stderr "$failed pedestal runs gave no figures, see [dict get $options out]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch_table: $message"
        exit 2
    }
}
