# Checks of scripts/mismatch_table.tcl on made-up pedestal runs

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here table_harness.tcl]
scratch_folder mismatch_table_test

# A signoff output folder with one pedestal run a sample, as signoff sim
# leaves it: values.csv lists every sample only when all of them ran
proc pedestal_runs {name corner signed {status "met on the schematic"} {broken {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set values "row,where,value,unit,netlist\n"
    set sample 0
    foreach value $signed {
        incr sample
        set run [file join $folder spec pedestal ${corner}_sample_$sample]
        file mkdir $run
        if {$value eq "fail"} {
            write [file join $run post.log] "error \"transimpedance 12 Ohm from the 10 uA step is not plausible\"\n"
            set values "row,where,value,unit,netlist\n"
            set broken [linsert $broken 0 no_values]
            continue
        }
        write [file join $run post.log] "pedestal_na = [expr {abs($value)}]\npedestal_signed_na = $value\nrt_kohm = 49.4\n"
        if {"no_values" ni $broken} {
            append values "pedestal,$corner sample $sample,[expr {abs($value)}],nA,schematic\n"
        }
    }
    write [file join $folder spec values.csv] $values
    write [file join $folder netlists opamp.schematic.spice] "* opamp\n"
    write [file join $folder netlists core.spice] "* core, extracted\n"
    write [file join $folder spec table.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Residual pedestal | at most 200 | 1 | nA | $corner sample 1 | 1 | 1 | $status |\n"
    return $folder
}

proc run_table {samples args} {
    set out [file join $::scratch mismatch.rst]
    file delete $out
    lassign [run_tclsh scripts/mismatch_table.tcl --samples $samples --aim 100 --date 2026-12-23 \
        --revision abc1234 --command "make mismatch" --out $out {*}$args] status output
    return [list $status $output $out]
}

proc results {file} {
    set rows [dict create]
    foreach row [lrange [lindex [rst_tables $file] 0] 1 end] {
        dict set rows [lindex $row 0] [lrange $row 1 end]
    }
    return $rows
}

proc expect_row {file corner want} {
    set rows [results $file]
    if {![dict exists $rows $corner]} {
        error "no row for $corner in $file"
    }
    expect_equal "$corner row" [dict get $rows $corner] $want
}

# mean 2.5, sigma sqrt(3875/3), worst +50; magnitudes 27.5, sqrt(875/3), 50
case known_spread {
    set folder [pedestal_runs known tt {-30.0 10.0 50.0 -20.0}]
    lassign [run_table 4 tt=$folder] status output out
    expect_equal status $status 0
    expect_row $out tt {{4 of 4} 2.5 35.9 50.0 27.5 17.1 50.0 within met}
    set run [lindex [rst_tables $out] 1]
    expect_equal "run table" [lindex $run 1] {2026-12-23 abc1234 {``make mismatch``}}
}

case netlists_named {
    lassign [run_table 4 tt=[file join $scratch known]] status output out
    if {![string match "*The runs take core from the extraction of its layout, and every other cell from its schematic.*" [text_of $out]]} {
        error "extracted core not named in $out"
    }
    set folder [pedestal_runs all_schematic tt {10.0 20.0}]
    file delete [file join $folder netlists core.spice]
    lassign [run_table 2 tt=$folder] status output out
    if {![string match "*Every cell is simulated from its schematic.*" [text_of $out]]} {
        error "schematic run not named in $out"
    }
}

case missing_netlists {
    set folder [pedestal_runs missing_netlists tt {10.0 20.0}]
    file delete -force [file join $folder netlists]
    expect_failure [run_table 2 tt=$folder] {no netlists}
}

case worst_negative_first {
    lassign [run_table 3 slow=[pedestal_runs negative_first slow {-120.0 40.0 20.0}]] status output out
    expect_equal status $status 0
    expect_row $out slow {{3 of 3} -20.0 87.2 -120.0 60.0 52.9 120.0 over met}
}

case worst_positive_last {
    lassign [run_table 3 fast=[pedestal_runs positive_last fast {-40.0 20.0 60.0} "missed on the schematic"]] status output out
    expect_equal status $status 0
    expect_row $out fast {{3 of 3} 13.3 50.3 60.0 40.0 20.0 60.0 within missed}
}

case three_corners {
    lassign [run_table 2 tt=[pedestal_runs c_tt tt {10.0 -10.0}] slow=[pedestal_runs c_slow slow {30.0 50.0}] \
        fast=[pedestal_runs c_fast fast {-70.0 -90.0}]] status output out
    expect_equal status $status 0
    expect_equal corners [dict keys [results $out]] {tt slow fast}
    expect_row $out slow {{2 of 2} 40.0 14.1 50.0 40.0 14.1 50.0 within met}
    expect_row $out fast {{2 of 2} -80.0 14.1 -90.0 80.0 14.1 90.0 within met}
}

# a run without figures is counted apart, the table is written, the exit is 1
case failed_sample {
    lassign [run_table 3 tt=[pedestal_runs failed_sample tt {20.0 fail -40.0} "not measured"]] status output out
    expect_equal status $status 1
    expect_row $out tt {{2 of 3} -10.0 42.4 -40.0 30.0 14.1 40.0 over {not measured}}
    if {![string match "*Runs that gave no figures: tt (samples 2).*" [text_of $out]]} {
        error "failed sample not named in $out"
    }
}

case missing_corner_folder {
    expect_failure [run_table 3 tt=[file join $scratch nothing_here]] {no run folder}
}

case missing_sample {
    expect_failure [run_table 4 tt=[pedestal_runs short tt {10.0 20.0 30.0}]] {no run folder .*tt_sample_4}
}

case extra_sample {
    expect_failure [run_table 2 tt=[pedestal_runs extra tt {10.0 20.0 30.0}]] {more than 2 samples}
}

case missing_values {
    set folder [pedestal_runs missing_values tt {10.0 20.0}]
    file delete [file join $folder spec values.csv]
    expect_failure [run_table 2 tt=$folder] {no such file: .*values.csv}
}

case missing_table {
    set folder [pedestal_runs missing_table tt {10.0 20.0}]
    file delete [file join $folder spec table.md]
    expect_failure [run_table 2 tt=$folder] {no such file: .*table.md}
}

case garbled_post_log {
    set folder [pedestal_runs garbled_post tt {10.0 20.0}]
    write [file join $folder spec pedestal tt_sample_2 post.log] "pedestal_na = high\npedestal_signed_na = 20.0\n"
    expect_failure [run_table 2 tt=$folder] {"high" is not a number}
}

case post_log_without_signed {
    set folder [pedestal_runs without_signed tt {10.0 20.0}]
    write [file join $folder spec pedestal tt_sample_1 post.log] "pedestal_na = 10.0\n"
    expect_failure [run_table 2 tt=$folder] {has no pedestal_signed_na}
}

case magnitude_disagrees {
    set folder [pedestal_runs magnitude tt {10.0 20.0}]
    write [file join $folder spec pedestal tt_sample_2 post.log] "pedestal_na = 21.0\npedestal_signed_na = -20.0\n"
    expect_failure [run_table 2 tt=$folder] {not the magnitude}
}

case values_disagree {
    set folder [pedestal_runs values_disagree tt {10.0 20.0}]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\npedestal,tt sample 1,10.0,nA,schematic\npedestal,tt sample 2,40.0,nA,schematic\n"
    expect_failure [run_table 2 tt=$folder] {values.csv has 40.0 for sample 2}
}

case values_garbled {
    set folder [pedestal_runs values_garbled tt {10.0 20.0}]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\npedestal,tt sample 1,ten,nA,schematic\npedestal,tt sample 2,20.0,nA,schematic\n"
    expect_failure [run_table 2 tt=$folder] {"ten" is not a number}
}

case values_short {
    set folder [pedestal_runs values_short tt {10.0 20.0}]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\npedestal,tt sample 1,10.0,nA,schematic\n"
    expect_failure [run_table 2 tt=$folder] {values.csv holds samples 1 at tt}
}

case table_garbled {
    set folder [pedestal_runs table_garbled tt {10.0 20.0}]
    write [file join $folder spec table.md] "| Row | Limit | Status |\n|---|---|---|\n"
    expect_failure [run_table 2 tt=$folder] {not the row table's header}
}

case no_revision {
    set folder [pedestal_runs no_revision tt {10.0 20.0}]
    set out [file join $scratch mismatch.rst]
    file delete $out
    if {![catch {exec tclsh scripts/mismatch_table.tcl --samples 2 --aim 100 --date 2026-12-23 --revision "" \
            --command "make mismatch" --out $out tt=$folder 2>@1} output]} {
        error "exited with 0 without a revision"
    }
    if {![string match "*--revision is empty*" $output] || [file exists $out]} {
        error "unexpected: $output"
    }
}

finish
