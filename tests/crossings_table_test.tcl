# Checks of scripts/crossings_table.tcl on made-up crossing runs

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here table_harness.tcl]
scratch_folder crossings_table_test

set table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set conditions {
    hot {{* run at ss, 3 V, 85 C, res wcs, cap wcs, hbt wcs} 1.08}
    mixed {{* run at sf, 3.3 V, 27 C} 1.2}
}

# One run folder: figures as a name value list, or "fail" for a post that stopped
proc run_folder {folder header vddd figures} {
    file mkdir $folder
    write [file join $folder run.sp] "$header\n.lib models.lib mos_ss\n.temp 85\n.param vdd=3.0\n.param vddd=$vddd\n.include cells.spice\n"
    if {$figures eq "fail"} {
        write [file join $folder post.log] "no such file: alpha.dat\n    while executing\n\"measure::load\"\n"
    } else {
        set text ""
        foreach {name value} $figures {
            append text "$name = $value\n"
        }
        write [file join $folder post.log] $text
    }
}

# alpha runs once in the blocks folder, beta a sample each in its own folder
proc crossing {root crossing alpha alpha_status samples beta_status} {
    set header [lindex [dict get $::conditions $crossing] 0]
    set vddd [lindex [dict get $::conditions $crossing] 1]
    set blocks [file join $root $crossing blocks spec]
    run_folder [file join $blocks alpha $crossing] $header $vddd $alpha
    write [file join $root $crossing blocks netlists lshift.schematic.spice] "* lshift\n"
    write [file join $root $crossing pedestal netlists core.spice] "* core, extracted\n"
    write [file join $blocks table.md] "$::table_header| Least gap, \"alpha\" bench | at least 1 | 2.5 | ns | $crossing | 2.5 | 2.5 | $alpha_status |\n"
    set pedestal [file join $root $crossing pedestal spec]
    set sample 0
    foreach figures $samples {
        incr sample
        run_folder [file join $pedestal beta ${crossing}_sample_$sample] $header $vddd $figures
    }
    write [file join $pedestal table.md] "$::table_header| Residual pedestal | at most 200 | 61.5 | nA | $crossing sample 1 | 11 | 61.5 | $beta_status |\n"
}

proc beta {value} {
    return [list pedestal_na [expr {abs($value)}] pedestal_signed_na $value]
}

proc good_runs {name} {
    set root [file join $::scratch $name]
    file delete -force $root
    crossing $root hot {gap_ns 2.5 level_v 1.234} "met on the schematic" \
        [list [beta -61.5] [beta 11.0] [beta 30.0]] "met on the schematic"
    crossing $root mixed {gap_ns 0.8 level_v 1.5} "missed on the schematic" \
        [list [beta 40.25] [beta -12.0] [beta 80.0]] "met on the schematic"
    return $root
}

proc run_table {root args} {
    set out [file join $::scratch crossings.rst]
    file delete $out
    lassign [run_tclsh scripts/crossings_table.tcl --config tests/cases/crossings_rows.toml --runs $root \
        --benches "alpha beta" --crossings "hot mixed" --date 2026-12-23 --revision abc1234 \
        --command "make crossings" --out $out {*}$args] status output
    return [list $status $output $out]
}

proc figure_rows {file} {
    set rows [dict create]
    set table [lindex [rst_tables $file] 1]
    expect_equal header [lindex $table 0] {Figure Limit hot mixed}
    foreach row [lrange $table 1 end] {
        dict set rows [string trim [lindex $row 0] `] [lrange $row 1 end]
    }
    return $rows
}

# Ranges over samples come out lowest first whatever the sample order
case every_figure {
    lassign [run_table [good_runs good]] status output out
    expect_equal status $status 0
    set rows [figure_rows $out]
    expect_equal figures [dict keys $rows] {alpha.gap_ns alpha.level_v beta.pedestal_na beta.pedestal_signed_na}
    expect_equal alpha.gap_ns [dict get $rows alpha.gap_ns] {{at least 1 ns} {2.5, met} {0.8, missed}}
    expect_equal alpha.level_v [dict get $rows alpha.level_v] {{} 1.234 1.5}
    expect_equal beta.pedestal_na [dict get $rows beta.pedestal_na] {{at most 200 nA} {11 to 61.5, met} {12 to 80, met}}
    expect_equal beta.pedestal_signed_na [dict get $rows beta.pedestal_signed_na] {{} {-61.5 to 30} {-12 to 80}}
}

case crossing_conditions {
    lassign [run_table [file join $scratch good]] status output out
    set table [lindex [rst_tables $out] 0]
    expect_equal hot [lindex $table 1] {hot ss wcs 3 1.08 85}
    expect_equal mixed [lindex $table 2] {mixed sf typical 3.3 1.2 27}
    expect_equal run [lindex [rst_tables $out] 2 1] {2026-12-23 abc1234 {``make crossings``}}
}

case netlists_named {
    lassign [run_table [file join $scratch good]] status output out
    if {![string match "*The runs take core from the extraction of its layout, and every other cell from its schematic.*" [text_of $out]]} {
        error "extracted core not named"
    }
}

case figure_missing_at_one_crossing {
    set root [good_runs not_printed]
    run_folder [file join $root mixed blocks spec alpha mixed] [lindex [dict get $conditions mixed] 0] 1.2 {gap_ns 0.8}
    lassign [run_table $root] status output out
    expect_equal status $status 0
    expect_equal alpha.level_v [dict get [figure_rows $out] alpha.level_v] {{} 1.234 {not printed}}
}

# Failures are written into the table, and the exit is 1
case failed_run {
    set root [good_runs failed_run]
    crossing $root mixed fail "not measured" [list [beta 40.25] [beta -12.0] [beta 80.0]] "met on the schematic"
    lassign [run_table $root] status output out
    expect_equal status $status 1
    set rows [figure_rows $out]
    expect_equal alpha.gap_ns [dict get $rows alpha.gap_ns] {{at least 1 ns} {2.5, met} {failed, not measured}}
    expect_equal alpha.level_v [dict get $rows alpha.level_v] {{} 1.234 failed}
    if {![string match "*Runs that gave no figures:*mixed/blocks/spec/alpha/mixed``*" [text_of $out]]} {
        error "failed run not listed in $out"
    }
}

case failed_sample {
    set root [good_runs failed_sample]
    crossing $root hot {gap_ns 2.5 level_v 1.234} "met on the schematic" [list [beta -61.5] fail [beta 11.0]] "not measured"
    lassign [run_table $root] status output out
    expect_equal status $status 1
    expect_equal beta.pedestal_na [dict get [figure_rows $out] beta.pedestal_na] \
        {{at most 200 nA} {1 of 3 runs failed, 11 to 61.5, not measured} {12 to 80, met}}
}

case missing_bench {
    set root [good_runs missing_bench]
    file delete -force [file join $root mixed blocks spec alpha]
    expect_failure [run_table $root] {no runs of alpha at mixed}
}

case missing_crossing {
    set root [good_runs missing_crossing]
    file delete -force [file join $root hot]
    expect_failure [run_table $root] {no runs of alpha at hot}
}

case missing_table {
    set root [good_runs missing_table]
    file delete [file join $root hot pedestal spec table.md]
    expect_failure [run_table $root] {no such file: .*table.md}
}

case row_missing_from_table {
    set root [good_runs row_missing]
    write [file join $root hot blocks spec table.md] $table_header
    expect_failure [run_table $root] {has no row "Least gap, "alpha" bench"}
}

case missing_deck {
    set root [good_runs missing_deck]
    file delete [file join $root mixed pedestal spec beta mixed_sample_2 run.sp]
    expect_failure [run_table $root] {no such file: .*run.sp}
}

case garbled_post_log {
    set root [good_runs garbled_post]
    write [file join $root hot blocks spec alpha hot post.log] "gap_ns = high\n"
    expect_failure [run_table $root] {"high" is not a number}
}

case garbled_table {
    set root [good_runs garbled_table]
    write [file join $root mixed blocks spec table.md] "| Row | Status |\n"
    expect_failure [run_table $root] {not the row table's header}
}

case garbled_deck_header {
    set root [good_runs garbled_deck]
    run_folder [file join $root hot blocks spec alpha hot] {* ran somewhere} 1.08 {gap_ns 2.5}
    expect_failure [run_table $root] {no "\* run at" line}
}

case conditions_differ {
    set root [good_runs conditions_differ]
    run_folder [file join $root hot pedestal spec beta hot_sample_3] [lindex [dict get $conditions hot] 0] 1.32 [beta 30.0]
    expect_failure [run_table $root] {other runs at hot}
}

case missing_netlists {
    set root [good_runs missing_netlists]
    file delete -force [file join $root mixed blocks netlists]
    expect_failure [run_table $root] {no netlists}
}

case bench_in_two_folders {
    set root [good_runs two_folders]
    file copy [file join $root hot blocks] [file join $root hot again]
    expect_failure [run_table $root] {more than one output folder}
}

finish
