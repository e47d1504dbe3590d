# Checks of scripts/extracted_table.tcl on made-up values

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source scripts/extracted_table.tcl
scratch_folder extracted_table_test

# A run folder as signoff leaves it: values.csv with pedestal samples at each
# corner and one settling run, and the core's netlist under netlists/
proc run_folder {name core pedestals settles} {
    set text "row,where,value,unit,netlist\n"
    foreach corner {tt slow fast} {
        set sample 0
        if {![dict exists $pedestals $corner]} {
            continue
        }
        foreach value [dict get $pedestals $corner] {
            incr sample
            append text "pedestal,$corner sample $sample,$value,nA,schematic\n"
        }
        append text "read_settling,$corner,[dict get $settles $corner],us,schematic\n"
        append text "wake,$corner,2.5,us,schematic\n"
        append text "opamp_offset,\"$corner, sigma of 10 samples\",0.68,mV,schematic\n"
    }
    set folder [file join $::scratch $name]
    write [file join $folder spec values.csv] $text
    switch $core {
        layout {
            write [file join $folder netlists core.spice] "* core, extracted by Magic\n.subckt core vdd vss\n.ends\n"
        }
        schematic {
            write [file join $folder netlists core.schematic.spice] ".subckt core vdd vss\n.ends\n"
        }
        unlabelled {
            write [file join $folder netlists core.spice] ".subckt core vdd vss\n.ends\n"
        }
    }
    return $folder
}

set schematic_pedestals {tt {30.0 12.0 45.5} slow {8.0 20.0 3.0} fast {60.0 1.0 2.0}}
set layout_pedestals {tt {31.0 12.0 44.0} slow {9.0 2.0 25.0} fast {1.0 2.0 70.5}}
set settles {tt 1.038 slow 1.262 fast 0.84}

set report [file join $scratch report.json]
write $report {{"verdict": "PASS", "figures": {"core.area_um2": 15523.4, "core.wiring_fF": 219.04, "spec.read_settling": 1.26}}}

proc table_lines {} {
    set schematic [extracted::values [run_folder schematic schematic $::schematic_pedestals $::settles] schematic]
    set layout [extracted::values [run_folder layout layout $::layout_pedestals [dict map {corner value} $::settles {expr {$value * 2}}]] layout]
    set text [extracted::table $schematic $layout \
        [extracted::figure $::report core.area_um2] [extracted::figure $::report core.wiring_fF] "test run"]
    return [split $text \n]
}

# The script must stop with a message matching the pattern, else the complaint
proc expect_refused {pattern complaint script} {
    if {![catch {uplevel 1 $script} message] || ![regexp $pattern $message]} {
        error $complaint
    }
}

proc row_of {lines corner} {
    set index [lsearch -exact $lines "   * - $corner"]
    if {$index < 0} {
        error "no row for $corner"
    }
    return [lmap line [lrange $lines $index [expr {$index + 5}]] {regsub {^\s+[*]? *- } $line ""}]
}

# Worst sample at the start, in the middle and at the end of a corner's list
case worst_in_any_place {
    set lines [table_lines]
    expect_equal tt [row_of $lines tt] {tt 3 45.5 44.0 1.038 2.076}
    expect_equal slow [row_of $lines slow] {slow 3 20.0 25.0 1.262 2.524}
    expect_equal fast [row_of $lines fast] {fast 3 60.0 70.5 0.840 1.680}
}

case area_and_wiring {
    set text [join [table_lines] \n]
    if {![regexp {covers 15523 um2 and its wiring adds 219 fF} $text]} {
        error "area and wiring not in the text"
    }
}

case schematic_run_on_layout {
    set folder [run_folder wrong layout $schematic_pedestals $settles]
    expect_refused {ran on the layout core} "accepted a schematic table run on the layout" {extracted::values $folder schematic}
}

case extracted_run_on_schematic {
    set folder [run_folder wrong_way schematic $layout_pedestals $settles]
    expect_refused {ran on the schematic core} "accepted an extracted table run on the schematic" {extracted::values $folder layout}
}

case core_netlist_unlabelled {
    set folder [run_folder unlabelled unlabelled $layout_pedestals $settles]
    expect_refused {does not say it is an extraction} "accepted a core netlist that names no extraction" {extracted::values $folder layout}
}

case core_netlist_missing {
    set folder [run_folder no_core none $layout_pedestals $settles]
    expect_refused {no netlist of the core} "accepted a run with no core netlist" {extracted::values $folder layout}
}

case missing_corner {
    set folder [run_folder short layout [dict remove $layout_pedestals fast] $settles]
    expect_refused {no pedestal at fast} "accepted a table with no fast pedestal" {extracted::values $folder layout}
}

case garbled_value {
    set folder [run_folder garbled layout [dict replace $layout_pedestals slow {9.0 high 3.0}] $settles]
    expect_refused {"high" is not a number} "accepted a word as a value" {extracted::values $folder layout}
}

case missing_file {
    set folder [run_folder no_values layout $layout_pedestals $settles]
    file delete [file join $folder spec values.csv]
    expect_refused {no such file} "accepted a missing values file" {extracted::values $folder layout}
}

case unequal_samples {
    set schematic [extracted::values [run_folder a schematic $schematic_pedestals $settles] schematic]
    set layout [extracted::values [run_folder b layout [dict replace $layout_pedestals tt {1.0 2.0}] $settles] layout]
    expect_refused {3 schematic and 2 extracted} "accepted unequal sample counts" {extracted::table $schematic $layout 1 1 run}
}

case report_without_area {
    set bare [file join $scratch bare.json]
    write $bare {{"figures": {"core.wiring_fF": 219.04}}}
    expect_refused {no figure core.area_um2} "accepted a report without the area" {extracted::figure $bare core.area_um2}
}

finish
