# Pedestal and read settling, schematic beside extracted core, written as doc/extracted.rst
package require json
source [file join [file dirname [info script]] sim_records.tcl]

namespace eval extracted {
    variable corners {tt slow fast}
    variable rows {pedestal read_settling}
}

# What a run folder simulated for the core: signoff keeps each cell's netlist
# under netlists/, the extraction as core.spice and a schematic as
# core.schematic.spice. The values file names the whole run's netlist, which
# reads schematic while any block stays schematic, so the core is judged here.
proc extracted::core_netlist {folder} {
    set extracted [file join $folder netlists core.spice]
    set schematic [file join $folder netlists core.schematic.spice]
    if {[file isfile $extracted] && [file isfile $schematic]} {
        error "$folder holds both an extracted and a schematic core"
    }
    if {[file isfile $schematic]} {
        return schematic
    }
    if {![file isfile $extracted]} {
        error "$folder has no netlist of the core"
    }
    set first [lindex [split [records::read_text $extracted] \n] 0]
    if {![string match "* core, extracted by *" $first]} {
        error "$extracted: \"$first\" does not say it is an extraction"
    }
    return layout
}

# Every value of the rows above at the three corners, from a run folder whose
# core is the netlist asked for
proc extracted::values {folder netlist} {
    variable corners
    variable rows
    set ran_on [core_netlist $folder]
    if {$ran_on ne $netlist} {
        error "$folder ran on the $ran_on core, expected the $netlist"
    }
    set file [file join $folder spec values.csv]
    set values [dict create]
    foreach entry [records::values_csv $file] {
        lassign $entry row where value - - place
        if {$row ni $rows} {
            continue
        }
        if {![regexp {^(\w+)( sample \d+)?$} $where -> corner]} {
            error "$place: cannot read a corner from \"$where\""
        }
        if {$corner ni $corners} {
            continue
        }
        dict lappend values [list $row $corner] [records::number $value $place]
    }
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $values [list $row $corner]]} {
                error "$file: no $row at $corner"
            }
        }
    }
    return $values
}

# Largest value and how many there were
proc extracted::worst {values row corner} {
    set list [dict get $values [list $row $corner]]
    return [list [tcl::mathfunc::max {*}$list] [llength $list]]
}

proc extracted::figure {report name} {
    set figures [dict get [json::json2dict [records::read_text $report]] figures]
    if {![dict exists $figures $name]} {
        error "$report: no figure $name"
    }
    return [records::number [dict get $figures $name] "$report: $name"]
}

proc extracted::table {schematic layout area wiring run} {
    variable corners
    set lines {}
    foreach corner $corners {
        lassign [worst $schematic pedestal $corner] schematic_pedestal schematic_count
        lassign [worst $layout pedestal $corner] layout_pedestal layout_count
        lassign [worst $schematic read_settling $corner] schematic_settle
        lassign [worst $layout read_settling $corner] layout_settle
        if {$schematic_count != $layout_count} {
            error "$schematic_count schematic and $layout_count extracted pedestal samples at $corner"
        }
        lappend lines [list $corner $schematic_count \
            [format %.1f $schematic_pedestal] [format %.1f $layout_pedestal] \
            [format %.3f $schematic_settle] [format %.3f $layout_settle]]
    }
    set text "Schematic against extracted core\n================================\n\n"
    append text "The pedestal is the worst of its mismatch samples at each corner, and read settling is\n"
    append text "one run. The extracted figures simulate the drawn core from Magic's extraction with the\n"
    append text "other blocks as schematics. Written by scripts/extracted_table.tcl from the $run.\n\n"
    append text [records::list_table \
        {Corner Samples {Pedestal, schematic (nA)} {Pedestal, extracted (nA)} {Settling, schematic (us)} {Settling, extracted (us)}} \
        $lines]
    append text "\n\nThe drawn core covers [format %.0f $area] um2 and its wiring adds [format %.0f $wiring] fF, from the sign-off\n"
    append text "report of the core's own configuration in the same run.\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [records::options $argv {schematic extracted report run out}] options rest
    if {[llength $rest] > 0} {
        puts stderr "unexpected arguments: $rest"
        exit 2
    }
    set schematic [extracted::values [dict get $options schematic] schematic]
    set layout [extracted::values [dict get $options extracted] layout]
    set area [extracted::figure [dict get $options report] core.area_um2]
    set wiring [extracted::figure [dict get $options report] core.wiring_fF]
    records::write_file [dict get $options out] \
        [extracted::table $schematic $layout $area $wiring [dict get $options run]]
}
