# Tests for scripts/logic_figures.tcl on printed outputs of the logic bench's testbenches

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts logic_figures.tcl]
set cases_dir [file join $here cases logic]

proc printed {name} {
    return [text_of [file join $::cases_dir $name.log]]
}

proc expect_error {what pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave \"$message\" instead of an error"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "$what failed with \"$message\", expected a message matching /$pattern/"
    }
}

# Known counts
case three_failures_read_three {
    set run [logic::frame_run [printed frames_three] 1200]
    expect_equal failures [dict get $run failures] 3
    expect_equal frames [dict get $run frames] 1200
}

case clean_run_reads_zero {
    set run [logic::frame_run [printed frames_clean] 1200]
    expect_equal failures [dict get $run failures] 0
    expect_equal frames [dict get $run frames] 1201
    expect_equal track_frames [dict get $run track_frames] 46
}

# Both netlists added, in either order
case netlists_added {
    set figures [logic::figures [list rtl [printed frames_three] gate [printed frames_two]] \
                     [list rtl [printed reset_clean] gate [printed reset_clean]] 1200]
    expect_equal failures [dict get $figures failures] 5
    expect_equal failures_rtl [dict get $figures failures_rtl] 3
    expect_equal failures_gate [dict get $figures failures_gate] 2
    expect_equal frames_gate [dict get $figures frames_gate] 1203
    expect_equal track_frames_gate [dict get $figures track_frames_gate] 46
}

case netlists_added_other_order {
    set figures [logic::figures [list rtl [printed frames_two] gate [printed frames_three]] \
                     [list rtl [printed reset_clean] gate [printed reset_clean]] 1200]
    expect_equal failures [dict get $figures failures] 5
    expect_equal failures_rtl [dict get $figures failures_rtl] 2
    expect_equal failures_gate [dict get $figures failures_gate] 3
}

case one_netlist_failing {
    set figures [logic::figures [list rtl [printed frames_clean] gate [printed frames_three]] \
                     [list rtl [printed reset_clean] gate [printed reset_clean]] 1200]
    expect_equal failures [dict get $figures failures] 3
    expect_equal reset_unknown [dict get $figures reset_unknown] 0
}

case reset_runs_added {
    set figures [logic::figures [list rtl [printed frames_clean] gate [printed frames_clean]] \
                     [list rtl [printed reset_two] rtl [printed reset_clean] \
                          gate [printed reset_clean] gate [printed reset_one]] 1200]
    expect_equal reset_unknown [dict get $figures reset_unknown] 3
    expect_equal reset_unknown_rtl [dict get $figures reset_unknown_rtl] 2
    expect_equal reset_unknown_gate [dict get $figures reset_unknown_gate] 1
}

# Missing, garbled or short runs fail
case missing_count_fails {
    expect_error "no failures line" {printed 0 times} {logic::frame_run [printed frames_no_count] 1200}
}

case garbled_count_fails {
    expect_error "failures = 0 (of 1201)" {garbled} {logic::frame_run [printed frames_garbled_count] 1200}
}

case empty_count_fails {
    expect_error "failures =" {garbled} {logic::frame_run [printed frames_empty_count] 1200}
}

case repeated_count_fails {
    expect_error "two failures lines" {printed 2 times} {logic::frame_run [printed frames_twice] 1200}
}

case fewer_frames_fail {
    expect_error "1187 of 1200 frames" {1187 of 1200} {logic::frame_run [printed frames_short] 1200}
}

case other_plan_fails {
    expect_error "testbench planned 100" {planned 100} {logic::frame_run [printed frames_other_plan] 1200}
}

case fail_lines_must_match_count {
    expect_error "two FAIL lines, count 1" {2 FAIL lines} {logic::frame_run [printed frames_lines_disagree] 1200}
}

case figures_name_the_netlist {
    expect_error "short gate run" {^gate frames} {
        logic::figures [list rtl [printed frames_clean] gate [printed frames_short]] \
            [list rtl [printed reset_clean] gate [printed reset_clean]] 1200
    }
}

case no_track_frame_fails {
    expect_error "track_frames = 0" {no track frame} {logic::frame_run [printed frames_no_track] 1200}
}

case missing_track_count_fails {
    expect_error "no track_frames line" {track_frames is printed 0 times} {
        logic::frame_run [printed frames_track_missing] 1200
    }
}

case reset_without_changes_fails {
    expect_error "reset_changes = 0" {no output change} {logic::reset_run [printed reset_no_changes]}
}

case reset_missing_changes_fails {
    expect_error "no reset_changes line" {reset_changes is printed 0 times} {
        logic::reset_run [printed reset_changes_missing]
    }
}

case reset_missing_count_fails {
    expect_error "no reset_unknown" {printed 0 times} {logic::reset_run [printed reset_no_count]}
}

case reset_without_edges_fails {
    expect_error "reset_edges = 0" {no clock edge} {logic::reset_run [printed reset_no_edges]}
}

case reset_negative_count_fails {
    expect_error "reset_unknown = -1" {garbled} {logic::reset_run [printed reset_negative]}
}

case no_runs_fail {
    expect_error "no reset runs" {no runs} {logic::figures [list rtl [printed frames_clean]] {} 1200}
}

# Tolerance lines
case tolerance_value_read {
    expect_equal tolerance [logic::real_value [printed frames_clean] tolerance_na_at_10us] 16.4001
}

case tolerance_nan_fails {
    expect_error "nan" {garbled} {logic::real_value "tolerance_na_at_10us = nan\n" tolerance_na_at_10us}
}

# A script that adds a bad log exits non-zero
case bad_log_exits_non_zero {
    set script [file join [scratch_folder logic_bench_test] add.tcl]
    write $script [string map [list @SCRIPTS@ [file join $here .. scripts] @CASES@ $cases_dir] {
        source [file join {@SCRIPTS@} logic_figures.tcl]
        proc printed {name} {
            set channel [open [file join {@CASES@} $name.log] r]
            set text [read $channel]
            close $channel
            return $text
        }
        foreach {name value} [logic::figures [list rtl [printed frames_clean] gate [printed frames_no_count]] \
                                  [list rtl [printed reset_clean]] 1200] {
            puts "$name = $value"
        }
    }]
    lassign [run_tclsh $script] status output
    if {$status == 0} {
        error "exit status 0, output \"$output\""
    }
    if {[regexp -line {^failures = } $output]} {
        error "printed a total: \"$output\""
    }
}

finish
