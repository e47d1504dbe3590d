# Checks of the model bench's parameter extraction and comparison on synthetic waveforms

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
source scripts/model_runs.tcl
source scripts/model_compare.tcl
scratch_folder model_test

proc exponential {t t0 from to tau} {
    if {$t <= $t0} {
        return $from
    }
    return [expr {$to + ($from - $to) * exp(-($t - $t0) / $tau)}]
}

proc expect_error {what body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what gave no error"
    }
    if {![string match $pattern $message]} {
        error "$what failed with \"$message\", expected $pattern"
    }
}

# Transimpedance stage run: SLEEP levels, vref waking at 20 us, a 10 uA step at 40 us
proc tia_data {name rt vos tau_wake tau_read} {
    set rows {}
    foreach t [time_grid 50e-6 0.2e-6 {20e-6 24e-6 5e-9 40e-6 44e-6 5e-9} {19.95e-6 20e-6 40e-6} 5] {
        set vref [exponential $t 20e-6 2.8 1.55 $tau_wake]
        if {$t < 20e-6} {
            set out 1.4
        } else {
            set out [exponential $t 40e-6 [expr {$vref + $vos}] [expr {$vref + $vos + $rt * 10e-6}] $tau_read]
        }
        lappend rows [list $t $out $vref 1.55]
    }
    set folder [run_folder $name]
    write_rows $folder tia_step.dat {time v(out) v(vref) v(y)} $rows 10
    return [measure::load [file join $folder tia_step.dat]]
}

case tia_known {
    set figures [model::tia_figures [tia_data tia_known 49.4e3 -0.4e-3 0.3e-6 0.2e-6]]
    expect_near RT [dict get $figures RT] 49.4e3 20
    expect_near vos [dict get $figures vos_tia] -0.4e-3 1e-6
    expect_near TAU_READ [dict get $figures TAU_READ] 0.2e-6 0.01e-6
    expect_near TAU_WAKE [dict get $figures TAU_WAKE] 0.3e-6 0.015e-6
    expect_near OUT_SLEEP [dict get $figures OUT_SLEEP] 1.4 1e-6
    expect_near VREF_SLEEP [dict get $figures VREF_SLEEP] 2.8 1e-6
    expect_near VREF [dict get $figures VREF] 1.55 1e-6
}

case tia_slower_read {
    set figures [model::tia_figures [tia_data tia_slower 25e3 0.7e-3 0.3e-6 0.4e-6]]
    expect_near RT [dict get $figures RT] 25e3 20
    expect_near vos [dict get $figures vos_tia] 0.7e-3 1e-6
    expect_near TAU_READ [dict get $figures TAU_READ] 0.4e-6 0.02e-6
}

case tia_missing_column {
    set folder [run_folder tia_missing]
    write_rows $folder tia_step.dat {time v(out) v(y)} {{0 1 1} {50e-6 1 1}}
    expect_error "no vref" {model::tia_figures [measure::load [file join $folder tia_step.dat]]} *v(vref)*
}

# Core fixture: WAKE current, then the held error drifting from the HOLD edge at 8 us
proc fixture_data {name dark track injection droop} {
    set rows {}
    foreach t [time_grid 110e-6 0.5e-6 {7.5e-6 9e-6 10e-9} {1e-6 6e-6 8e-6} 7] {
        if {$t < 6e-6} {
            set current [expr {-($track + $dark)}]
        } elseif {$t < 8e-6} {
            set current 2e-6
        } else {
            set current [expr {$injection + $droop * ($t - 8e-6)}]
        }
        lappend rows [list $t $current 1.55 1.55]
    }
    set folder [run_folder $name]
    write_rows $folder fixture.dat {time i(vy) v(vref) v(y)} $rows 10
    return [measure::load [file join $folder fixture.dat]]
}

case fixture_known {
    set figures [model::fixture_figures [fixture_data fixture_known 10e-6 757e-9 15e-9 -10e-6] 10e-6 108e-6]
    expect_near TRACK [dict get $figures TRACK] 757e-9 1e-12
    expect_near INJ [dict get $figures INJ] [expr {15e-9 - 10e-6 * 2e-6}] 1e-13
    expect_near DROOP [dict get $figures DROOP] -10e-6 1e-8
}

case fixture_other_signs {
    set figures [model::fixture_figures [fixture_data fixture_other 5e-6 -300e-9 -8e-9 25e-6] 5e-6 108e-6]
    expect_near TRACK [dict get $figures TRACK] -300e-9 1e-12
    expect_near INJ [dict get $figures INJ] [expr {-8e-9 + 25e-6 * 2e-6}] 1e-13
    expect_near DROOP [dict get $figures DROOP] 25e-6 1e-8
}

case fixture_without_droop {
    set figures [model::fixture_figures [fixture_data fixture_short 0 100e-9 3e-9 0] 0]
    expect_equal "droop present" [dict exists $figures DROOP] 0
}

case slope_too_few_points {
    set data [fixture_data slope_few 0 0 0 1e-6]
    expect_error "two points" {model::slope $data i(vy) 10e-6 10.001e-6} *points*
}

# Frames: out - vref at each read instant
proc frames_data {name reads} {
    set times {0 21.8e-6 21.9e-6 22e-6 37.8e-6 37.9e-6 38e-6 53.8e-6 53.9e-6 54e-6 109.8e-6 109.9e-6 110e-6 117.8e-6 117.9e-6 118e-6}
    set names {read_pedestal read_signal read_dark_step read_long_hold read_step}
    set rows {}
    foreach t $times {
        set value 0.0
        foreach read $names instant {21.9e-6 37.9e-6 53.9e-6 109.9e-6 117.9e-6} {
            if {abs($t - $instant) < 0.15e-6} {
                set value [dict get $reads $read]
            }
        }
        lappend rows [list $t [expr {1.5 + $value}] 1.5]
    }
    set folder [run_folder $name]
    write_rows $folder frames.dat {time v(out) v(vref)} $rows 10
    return [measure::load [file join $folder frames.dat]]
}

proc model_text {reads} {
    set text "VCD info: nothing\n"
    dict for {name value} $reads {
        append text "$name = [format %.9e $value]\n"
    }
    return $text
}

set transistor_reads {read_pedestal -0.7e-3 read_signal 0.4993 read_dark_step -0.8e-3 read_long_hold -0.75e-3 read_step 0.49925}
set model_reads {read_pedestal -0.5e-3 read_signal 0.5 read_dark_step -0.3e-3 read_long_hold -0.95e-3 read_step 0.4995}

case frames_known {
    set result [compare::frames [model_text $model_reads] [frames_data frames_known $transistor_reads] {RT 50e3}]
    expect_near rt_transistor_kohm [dict get $result rt_transistor_kohm] 50.0 1e-6
    expect_near pedestal_model_na [dict get $result pedestal_model_na] -10.0 1e-6
    expect_near pedestal_transistor_na [dict get $result pedestal_transistor_na] -14.0 1e-6
    expect_near agree_na [dict get $result agree_na] 4.0 1e-6
    expect_near null_miss_na [dict get $result null_miss_na] 14.0 1e-6
    expect_near read_agree_na [dict get $result read_agree_na] 14.0 1e-6
    expect_near read_null_miss_na [dict get $result read_null_miss_na] 14.0 1e-6
    expect_near read_transistor_ua [dict get $result read_transistor_ua] 9.986 1e-6
    expect_near dark_step_agree_na [dict get $result dark_step_agree_na] 10.0 1e-6
    expect_near long_hold_agree_na [dict get $result long_hold_agree_na] 4.0 1e-6
    expect_near long_hold_null_miss_na [dict get $result long_hold_null_miss_na] 15.0 1e-6
}

# The same frames with model and transistors swapped: every difference keeps its size
case frames_swapped {
    set result [compare::frames [model_text $transistor_reads] [frames_data frames_swapped $model_reads] {RT 50e3}]
    expect_near agree_na [dict get $result agree_na] 4.0 0.01
    expect_near pedestal_transistor_na [dict get $result pedestal_transistor_na] -10.0 0.01
    expect_near read_agree_na [dict get $result read_agree_na] 14.0 0.02
}

case frames_model_rt_differs {
    # the model's own Rt scales its pedestal, not the transistors'
    set result [compare::frames [model_text $model_reads] [frames_data frames_rt $transistor_reads] {RT 25e3}]
    expect_near pedestal_model_na [dict get $result pedestal_model_na] -20.0 1e-6
    expect_near agree_na [dict get $result agree_na] 6.0 1e-6
}

case frames_missing_read {
    set reads [dict remove $model_reads read_long_hold]
    expect_error "missing read" {compare::frames [model_text $reads] [frames_data frames_missing $transistor_reads] {RT 50e3}} *read_long_hold*
}

case frames_read_twice {
    set text "[model_text $model_reads]read_signal = 0.4\n"
    expect_error "read twice" {compare::frames $text [frames_data frames_twice $transistor_reads] {RT 50e3}} *2\ times*
}

case frames_garbled_read {
    set text [string map {"read_signal = 5" "read_signal = x5"} [model_text $model_reads]]
    expect_error "garbled" {compare::frames $text [frames_data frames_garbled $transistor_reads] {RT 50e3}} *number*
}

case frames_no_step {
    set reads [dict replace $transistor_reads read_step -0.75e-3]
    expect_error "no step" {compare::frames [model_text $model_reads] [frames_data frames_flat $reads] {RT 50e3}} *plausible*
}

# Track and the 63-cycle hold: one read each, referred through the model's Rt
set cases_dir [file join $here cases]

proc case_data {name} {
    return [measure::load [file join $::cases_dir model_$name]]
}

proc case_text {name} {
    return [text_of [file join $::cases_dir model_$name]]
}

proc modes {printed track hold63 {rt 49.4e3}} {
    return [compare::modes [case_text $printed] [case_data $track] [case_data $hold63] [list RT $rt] 11.0e-6]
}

case modes_known {
    set result [modes modes.log track.dat hold63.dat]
    expect_near track_transistor_ua [dict get $result track_transistor_ua] [expr {0.530 / 49.4e3 * 1e6}] 1e-9
    expect_near track_model_ua [dict get $result track_model_ua] [expr {0.5312 / 49.4e3 * 1e6}] 1e-9
    expect_near track_agree_na [dict get $result track_agree_na] 24.291498 1e-5
    expect_near track_null_miss_na [dict get $result track_null_miss_na] 607.287449 1e-5
    expect_near hold63_transistor_na [dict get $result hold63_transistor_na] -14.170040 1e-5
    expect_near hold63_model_na [dict get $result hold63_model_na] -10.121457 1e-5
    expect_near hold63_agree_na [dict get $result hold63_agree_na] 4.048583 1e-5
    expect_near hold63_null_miss_na [dict get $result hold63_null_miss_na] 14.170040 1e-5
}

# Model and transistors swapped: the agreement keeps its size, the null model's miss follows
# the transistors
case modes_swapped {
    set result [modes modes_swapped.log track_swapped.dat hold63_swapped.dat]
    expect_near track_agree_na [dict get $result track_agree_na] 24.291498 1e-5
    expect_near track_transistor_ua [dict get $result track_transistor_ua] [expr {0.5312 / 49.4e3 * 1e6}] 1e-9
    expect_near track_null_miss_na [dict get $result track_null_miss_na] [expr {0.0312 / 49.4e3 * 1e9}] 1e-5
    expect_near hold63_agree_na [dict get $result hold63_agree_na] 4.048583 1e-5
    expect_near hold63_null_miss_na [dict get $result hold63_null_miss_na] 10.121457 1e-5
}

case modes_model_rt {
    # the model's Rt refers both differences, so halving it doubles them
    set result [modes modes.log track.dat hold63.dat 24.7e3]
    expect_near track_agree_na [dict get $result track_agree_na] 48.582996 1e-5
    expect_near hold63_agree_na [dict get $result hold63_agree_na] 8.097166 1e-5
    expect_near hold63_transistor_na [dict get $result hold63_transistor_na] -28.340081 1e-5
}

case modes_broken_printout {
    expect_error "no hold63 read" {modes modes_no_hold63.log track.dat hold63.dat} *read_hold63\ 0\ times*
    expect_error "track read twice" {modes modes_track_twice.log track.dat hold63.dat} *read_track\ 2\ times*
    expect_error "garbled track read" {modes modes_garbled.log track.dat hold63.dat} *number*
    expect_error "nan track read" {modes modes_not_a_number.log track.dat hold63.dat} *non-finite*
}

case modes_broken_waves {
    expect_error "track run too short" {modes modes.log track_ends_early.dat hold63.dat} *outside\ the\ scale*
    expect_error "no vref" {modes modes.log track.dat hold63_no_vref.dat} *v(vref)*
    expect_error "missing file" {modes modes.log track_missing.dat hold63.dat} *track_missing*
}

case modes_bad_rt {
    expect_error "zero Rt" {modes modes.log track.dat hold63.dat 0} *not\ positive*
    expect_error "garbled Rt" {modes modes.log track.dat hold63.dat 49k} *number*
    expect_error "no Rt" {compare::modes [case_text modes.log] [case_data track.dat] [case_data hold63.dat] {} 11.0e-6} *RT*
}

# Core fixture left in WAKE: the last microsecond before the read, sign as I_B0 - I_track
case track_fixture_known {
    set figures [model::track_figures [case_data track_fixture.dat]]
    expect_near TRACK [dict get $figures TRACK] 757e-9 1e-13
}

case track_fixture_broken {
    expect_error "ends early" {model::track_figures [case_data track_fixture_ends_early.dat]} *outside\ the\ scale*
    expect_error "no current" {model::track_figures [case_data track.dat]} *i(vy)*
}

# Droop rate at 85 C: the corner's own when the corner is hot
case droop_at_hot_corner {
    set parameters {DROOP -2e-4 droop_at_-20 -1e-6}
    expect_near own [model::droop_at $parameters 85 85] -2e-4 1e-15
    expect_near cold [model::droop_at $parameters 85 -20] -1e-6 1e-15
}

case droop_at_other_corner {
    set parameters {DROOP -4e-8 droop_at_-20 -1.5e-7 droop_at_85 -1.1e-5}
    expect_near hot [model::droop_at $parameters 27 85] -1.1e-5 1e-15
    expect_near own [model::droop_at $parameters 27 27] -4e-8 1e-15
}

case droop_at_missing {
    expect_error "no hot droop" {model::droop_at {DROOP -4e-8} 27 85} *85\ C*
    expect_error "garbled hot droop" {model::droop_at {DROOP -4e-8 droop_at_85 fast} 27 85} *number*
}

proc parameters_with {extra} {
    return [dict merge {RT 49.4e3 VOS -0.4e-3 vos_tia -0.39e-3 VREF 1.55 TRACK 757e-9 INJ_0 15e-9 INJ_5 16e-9 INJ_10 14e-9
        TAU_READ 0.2e-6 TAU_WAKE 0.3e-6 OUT_SLEEP 1.4 VREF_SLEEP 2.8} $extra]
}

# Parameters as SystemVerilog
case svh_written {
    set file [file join $::scratch params.svh]
    model::svh [parameters_with {DROOP -1e-5}] $file
    set text [text_of $file]
    if {![regexp -line {^localparam real RT = 4\.940000e\+04;$} $text]} {
        error "no RT line in $text"
    }
    if {![regexp -line {^localparam real DROOP = -1\.000000e-05;$} $text]} {
        error "no DROOP line in $text"
    }
}

# Droop at each temperature and its spread, with the hot and the cold end larger in turn
case droop_spread_hot {
    set lines [compare::parameter_lines [parameters_with {DROOP -1e-5 droop_at_-20 -2e-5 droop_at_85 -1.1e-2}] 27]
    expect_near droop_na [dict get $lines droop_na] -1.0 1e-9
    expect_near droop_na_at_85c [dict get $lines droop_na_at_85c] -1100.0 1e-6
    expect_near droop_na_at_m20c [dict get $lines droop_na_at_m20c] -2.0 1e-9
    expect_near droop_spread_na [dict get $lines droop_spread_na] 1099.0 1e-6
}

case droop_spread_cold {
    set lines [compare::parameter_lines [parameters_with {DROOP 3e-5 droop_at_27 -1e-5 droop_at_85 1e-5}] -20]
    expect_near droop_na_at_m20c [dict get $lines droop_na_at_m20c] 3.0 1e-9
    expect_near droop_spread_na [dict get $lines droop_spread_na] 4.0 1e-9
    expect_near rt_kohm [dict get $lines rt_kohm] 49.4 1e-9
    expect_near vos_mv [dict get $lines vos_mv] -0.4 1e-9
}

case svh_extra_names {
    set file [file join $::scratch extra.svh]
    model::svh [parameters_with {DROOP -1e-5 DROOP_85 -2.5e-4}] $file {DROOP_85}
    if {![regexp -line {^localparam real DROOP_85 = -2\.500000e-04;$} [text_of $file]]} {
        error "no DROOP_85 line in [text_of $file]"
    }
    expect_error "no hot droop" {model::svh [parameters_with {DROOP -1e-5}] $file {DROOP_85}} *DROOP_85*
}

case svh_missing_parameter {
    expect_error "no droop" {model::svh [parameters_with {}] [file join $::scratch missing.svh]} *DROOP*
}

case svh_not_a_number {
    expect_error "nan droop" {model::svh [parameters_with {DROOP nan}] [file join $::scratch nan.svh]} *non-finite*
}

# Decks: the corner's files in front, the template's edits applied, each one required
proc with_bench_environment {body} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/cells.spice
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
}

case deck_edited {
    with_bench_environment {
        set deck [model::deck benches/model/fixture.sp $::scratch short {dark 5u} {"tran 10n 110u" "tran 10n 12u"}]
        set text [text_of $deck]
    }
    expect_equal deck $deck [file join $::scratch short.sp]
    foreach line [list ".include /corner/header.spice" ".include /corner/cells.spice" ".param dark=5u" \
                      "tran 10n 12u uic" ".include [file join $model::root spice core.spice]"] {
        if {[string first "$line\n" $text] < 0} {
            error "no \"$line\" in the deck"
        }
    }
    if {[string first "110u" $text] >= 0} {
        error "the 110 us stop time is still in the deck"
    }
    expect_equal title [lindex [split $text \n] 0] [lindex [split [text_of benches/model/fixture.sp] \n] 0]
}

case deck_edit_not_found {
    with_bench_environment {
        expect_error "edit of nothing" {model::deck benches/model/fixture.sp $::scratch wrong {} {"tran 1n 7u" "tran 1n 8u"}} *tran\ 1n\ 7u*
    }
}

case deck_without_header {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    try {
        expect_error "no header" {model::deck benches/model/fixture.sp $::scratch bare {}} *SIGNOFF_HEADER*
    } finally {
        array set ::env $saved
    }
}

case printed_missing {
    expect_error "no offset" {model::printed "vref_v = 1.5\n" offset_signed_mv} *offset_signed_mv*
}

case printed_known {
    expect_near offset [model::printed "offset_mv = 0.2\noffset_signed_mv = -0.2\n" offset_signed_mv] -0.2 1e-12
}

# The model itself in Icarus on the two modes, against its equations. The hot droop is ten
# times the corner's, so an instance that took the wrong one is seen.
case model_modes_known {
    set folder [run_folder icarus]
    model::svh {RT 50e3 VOS 1e-3 VREF 1.5 TRACK 0.5e-6 INJ_0 0 INJ_5 0 INJ_10 20e-9 DROOP -1e-5
        TAU_READ 0.2e-6 TAU_WAKE 0.3e-6 OUT_SLEEP 0 VREF_SLEEP 0 DROOP_85 -1e-4} [file join $folder model_params.svh] {DROOP_85}
    set text [model::icarus $folder frames_tb frames_tb [list model/afe_model.sv model/frames_tb.sv]]
    set reads [compare::printed_values $text {read_track read_hold63 read_pedestal}]

    # VOS + RT (i_in + TRACK) in WAKE, VOS - RT (INJ_10 + droop t) after the hold
    expect_near read_track [dict get $reads read_track] [expr {1e-3 + 50e3 * 10.5e-6}] 1e-6
    expect_near read_hold63 [dict get $reads read_hold63] [expr {1e-3 - 50e3 * (20e-9 - 1e-4 * 31.5e-6)}] 3e-6
    expect_near read_pedestal [dict get $reads read_pedestal] [expr {1e-3 - 50e3 * (20e-9 - 1e-5 * 13.9e-6)}] 3e-6
}

# The zero-signal WAKE run made from the fixture deck
case track_deck {
    with_bench_environment {
        set deck [model::deck benches/model/fixture.sp $::scratch block_track {dark 0u} [model::track_edits]]
        set text [text_of $deck]
    }
    foreach line {"vsample sample_in 0 0" "vhold hold_in 0 0" "tran 10n 11.1u uic" ".param dark=0u"} {
        if {[string first "$line\n" $text] < 0} {
            error "no \"$line\" in the deck"
        }
    }
    if {[string first "6.001u" $text] >= 0} {
        error "the deck still samples"
    }
}

finish
