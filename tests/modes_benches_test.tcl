# Checks of the post scripts of the mode benches (track, sleep, supply step) on synthetic wrdata files

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
scratch_folder modes_benches_test

# track: out - vref = Rt (i + intercept) on three plateaus, with settling edges between them
proc track_folder {name rt intercept {bow 0}} {
    set vref {0 0 1e-6 0 1.5e-6 1.4}
    set current {0 0 12e-6 0 12.02e-6 10e-6 20e-6 10e-6 20.02e-6 20e-6}
    set rows {}
    foreach t [time_grid 28e-6 0.2e-6 {} [knots $vref $current] 7] {
        set level [pwl $current $t]
        set v_ref [pwl $vref $t]
        set bend [expr {$level == 10e-6 ? $bow : 0}]
        lappend rows [list $t [expr {$v_ref + $rt * ($level + $intercept) + $bend}] $v_ref]
    }
    set folder [run_folder $name]
    write_rows $folder track.dat {time v(out) v(vref)} $rows
    return $folder
}

case track_positive_intercept {
    set result [figures [track_folder track_positive 50e3 0.15e-6] track]
    expect_figure $result track_intercept_ua 0.15 1e-4
    expect_figure $result track_intercept_signed_ua 0.15 1e-4
    expect_figure $result track_rt_kohm 50.0 1e-3
    expect_figure $result track_10ua_v 0.5075 1e-5
}

case track_negative_intercept {
    set result [figures [track_folder track_negative 45e3 -0.6e-6] track]
    expect_figure $result track_intercept_ua 0.6 1e-4
    expect_figure $result track_intercept_signed_ua -0.6 1e-4
    expect_figure $result track_rt_kohm 45.0 1e-3
}

case track_fit_through_bow {
    # 3 mV high at 10 uA only: the fit keeps the slope and lifts the intercept by 1 mV, 20 nA at 50 kOhm
    set result [figures [track_folder track_bow 50e3 0 3e-3] track]
    expect_figure $result track_intercept_ua 0.02 1e-4
    expect_figure $result track_rt_kohm 50.0 1e-3
}

case track_low_slope {
    expect_failure [track_folder track_low 5e3 0] {not plausible} track
}

broken_cases track [file join $scratch track_positive] track.dat v(vref) {no such file} track

# sleep: out and vref parked at 0 with given excursions, vdd current, then an exponential wake
# to Rt x 10 uA above vref and a 10 uA step at 2033 us
proc sleep_folder {name out_bump vref_bump tau {rt 50e3} {step_ua 10}} {
    set vref {0 0 1e-6 1.5 18e-6 1.5 18.5e-6 0 2018e-6 0 2018.3e-6 1.5}
    set out_park [list 0 0 1e-6 1.6 18e-6 1.6 18.5e-6 0 1000e-6 0 1001e-6 $out_bump 1002e-6 0 2018e-6 0]
    set vref_park [list 0 0 1500e-6 0 1501e-6 $vref_bump 1502e-6 0 2018e-6 0]
    set supply {0 1e-3 18e-6 1e-3 19e-6 2e-9 2018e-6 2e-9 2018.1e-6 1e-3}
    set final [expr {$rt * 10e-6}]
    set step [expr {$rt * $step_ua * 1e-6}]
    set rows {}
    foreach t [time_grid 2041e-6 5e-6 {2017e-6 2041e-6 0.02e-6} [knots $vref $out_park $vref_park $supply {2033e-6 0 2033.02e-6 0}] 11 0] {
        set v_ref [expr {[pwl $vref $t] + [pwl $vref_park $t]}]
        if {$t < 2018e-6} {
            set out [pwl $out_park $t]
        } else {
            set out [expr {$v_ref + $final * (1 - exp(-($t - 2018e-6) / $tau)) + ($t >= 2033.02e-6 ? $step : ($t > 2033e-6 ? $step * ($t - 2033e-6) / 0.02e-6 : 0))}]
        }
        lappend rows [list $t $out $v_ref [pwl $supply $t]]
    }
    set folder [run_folder $name]
    write_rows $folder sleep.dat {time v(out) v(vref) supply_vdd} $rows
    return $folder
}

case sleep_parked {
    # band 2.5 mV of a 0.5 V final: ln(200) tau = 5.30 tau after the edge, plus the 0.3 us vref ramp
    set result [figures [sleep_folder sleep_parked 0.02 -0.03 0.4e-6] sleep]
    expect_figure $result sleep_out_v 0.02 1e-6
    expect_figure $result sleep_vref_v 0.03 1e-6
    expect_figure $result sleep_vdd_ua 0.002 1e-6
    set wake [dict get $result sleep_wake_us]
    if {$wake < 2.0 || $wake > 2.4} {
        error "sleep_wake_us is $wake, expected about 2.1 to 2.2"
    }
}

case sleep_out_worse_than_vref {
    set result [figures [sleep_folder sleep_out_worse -0.07 0.01 0.4e-6] sleep]
    expect_figure $result sleep_out_v 0.07 1e-6
    expect_figure $result sleep_vref_v 0.01 1e-6
}

case sleep_slow_wake {
    # twice the time constant, about twice the wake time
    set fast [dict get [figures [sleep_folder sleep_fast_wake 0 0 0.4e-6] sleep] sleep_wake_us]
    set slow [dict get [figures [sleep_folder sleep_slow_wake 0 0 0.8e-6] sleep] sleep_wake_us]
    if {!($slow > 1.8 * $fast - 0.5)} {
        error "wake with twice the time constant is $slow us against $fast us"
    }
}

case sleep_no_step {
    expect_failure [sleep_folder sleep_no_step 0 0 0.4e-6 50e3 0] {moved out by only} sleep
}

broken_cases sleep [file join $scratch sleep_parked] sleep.dat supply_vdd {no such file} sleep

# supply_step: the frame without a step, then +100 and -100 mV at four moments of HOLD, each
# with a known pedestal; the post script takes the largest change. A step can be put at the
# wrong moment to check that the script looks for it where the deck makes it.
set step_times {1 8.1e-6 2 13e-6 3 16.9e-6 4 17.4e-6}

proc supply_run {folder file pedestal_na dv step_at {rt 50e3}} {
    set read [expr {$pedestal_na * 1e-9 * $rt}]
    set vdd [list 0 0 0.5e-6 3.3 $step_at 3.3 [expr {$step_at + 0.02e-6}] [expr {3.3 + $dv}]]
    set offset [list 0 0 9e-6 $read 18e-6 $read 18.02e-6 [expr {$read + $rt * 10e-6}]]
    set rows {}
    foreach t [time_grid 26e-6 0.2e-6 {} [knots $vdd $offset] 5] {
        lappend rows [list $t [expr {1.5 + [pwl $offset $t]}] 1.5 [pwl $vdd $t]]
    }
    write_rows $folder $file {time v(out) v(vref) v(vdd)} $rows
}

# changes: a dict of moment and run (up, down) to the change in nA against the flat -12 nA
proc supply_folder {name changes {wrong_moment ""} {up_step 0.1}} {
    set folder [run_folder $name]
    supply_run $folder supply_step_flat.dat -12.0 0 13e-6
    foreach {moment step_at} $::step_times {
        foreach run {up down} dv [list $up_step -0.1] {
            set change [expr {[dict exists $changes $moment $run] ? [dict get $changes $moment $run] : 0.0}]
            set at [expr {$moment eq $wrong_moment ? 8.1e-6 : $step_at}]
            supply_run $folder supply_step_${run}_$moment.dat [expr {-12.0 + $change}] $dv $at
        }
    }
    return $folder
}

case supply_step_early_up_worse {
    set result [figures [supply_folder supply_early_up {1 {up -9.0 down 6.0} 4 {up 2.0 down -3.0}}] supply_step]
    expect_figure $result pedestal_flat_na -12.0 0.01
    expect_figure $result supply_up_1_na -9.0 0.01
    expect_figure $result supply_down_1_na 6.0 0.01
    expect_figure $result supply_down_4_na -3.0 0.01
    expect_figure $result supply_up_2_na 0.0 0.01
    expect_figure $result supply_step_na 9.0 0.01
}

case supply_step_late_down_worse {
    set result [figures [supply_folder supply_late_down {1 {up -9.0 down 6.0} 4 {up 2.0 down -14.0}}] supply_step]
    expect_figure $result supply_down_4_na -14.0 0.01
    expect_figure $result supply_step_na 14.0 0.01
}

case supply_step_before_read_worse {
    set result [figures [supply_folder supply_before_read {2 {up 3.0} 3 {up 11.0 down -4.0}}] supply_step]
    expect_figure $result supply_up_3_na 11.0 0.01
    expect_figure $result supply_step_na 11.0 0.01
}

case supply_step_wrong_direction {
    expect_failure [supply_folder supply_wrong {1 {up -9.0}} "" -0.1] {stepped vdd by} supply_step
}

case supply_step_wrong_moment {
    expect_failure [supply_folder supply_wrong_moment {3 {up 4.0}} 3] {stepped vdd by} supply_step
}

case supply_step_missing_run {
    set folder [supply_folder supply_missing {1 {up -9.0}}]
    file delete [file join $folder supply_step_down_3.dat]
    expect_failure $folder {no such file} supply_step
}

broken_cases supply_step [file join $scratch supply_early_up] supply_step_flat.dat v(vref) {no such file} supply_step

# powerup: vdd over 1 us from 0.5 us (95% at 1.45 us). The frame reads a known pedestal and
# then a 10 uA step at 18 us; in the wake run out settles from vref towards Rt x 10 uA with
# one time constant from vdd at 95%, then steps by Rt x 10 uA at 18 us.
proc powerup_folder {name pedestal_na tau {rt 50e3} {step_ua 10}} {
    set folder [run_folder $name]
    set vdd {0 0 0.5e-6 0 1.5e-6 3.3}
    set read [expr {$pedestal_na * 1e-9 * $rt}]
    set frame [list 0 0 9e-6 $read 18e-6 $read 18.02e-6 [expr {$read + $rt * 10e-6}]]
    set step [expr {$rt * $step_ua * 1e-6}]
    set rows {}
    foreach t [time_grid 26e-6 0.2e-6 {} [knots $vdd $frame] 3] {
        lappend rows [list $t [expr {1.5 + [pwl $frame $t]}] 1.5 [pwl $vdd $t]]
    }
    write_rows $folder powerup_frame.dat {time v(out) v(vref) v(vdd)} $rows
    set final [expr {$rt * 10e-6}]
    set rows {}
    foreach t [time_grid 26e-6 0.2e-6 {1.4e-6 5e-6 0.01e-6} [knots $vdd {18e-6 0 18.02e-6 0}] 4] {
        set out 1.5
        if {$t > 1.45e-6} {
            set out [expr {$out + $final * (1 - exp(-($t - 1.45e-6) / $tau))}]
        }
        set out [expr {$out + ($t >= 18.02e-6 ? $step : ($t > 18e-6 ? $step * ($t - 18e-6) / 0.02e-6 : 0))}]
        lappend rows [list $t $out 1.5 [pwl $vdd $t]]
    }
    write_rows $folder powerup_wake.dat {time v(out) v(vref) v(vdd)} $rows
    return $folder
}

case powerup_known {
    # band 2.5 mV of 0.5 V: ln(200) tau = 2.119 us after vdd at 95%
    set result [figures [powerup_folder powerup_known -14.0 0.4e-6] powerup]
    expect_figure $result powerup_pedestal_na 14.0 0.01
    expect_figure $result powerup_pedestal_signed_na -14.0 0.01
    expect_figure $result vdd_95_us 1.45 1e-3
    expect_figure $result powerup_wake_us 2.119 0.01
    expect_figure $result powerup_rt_kohm 50.0 1e-3
}

case powerup_positive_slow {
    # twice the time constant, a positive pedestal and 45 kOhm
    set result [figures [powerup_folder powerup_slow 4200.0 0.8e-6 45e3] powerup]
    expect_figure $result powerup_pedestal_na 4200.0 0.5
    expect_figure $result powerup_pedestal_signed_na 4200.0 0.5
    expect_figure $result powerup_wake_us 4.239 0.02
    expect_figure $result powerup_rt_kohm 45.0 1e-3
}

case powerup_no_step {
    expect_failure [powerup_folder powerup_no_step 0 0.4e-6 50e3 0] {moved out by only} powerup
}

broken_cases powerup [file join $scratch powerup_known] powerup_frame.dat v(vref) {no such file} powerup

# the wake run alone missing or without vdd
case powerup_wake_missing {
    set folder [powerup_folder powerup_wake_missing -14.0 0.4e-6]
    file delete [file join $folder powerup_wake.dat]
    expect_failure $folder {no such file} powerup
}

case powerup_wake_no_vdd {
    set folder [powerup_folder powerup_wake_no_vdd -14.0 0.4e-6]
    set file [file join $folder powerup_wake.dat]
    set rows [lmap line [split [string trim [text_of $file]] \n] {join [lrange [regexp -all -inline {\S+} $line] 0 2] "  "}]
    write $file [join $rows \n]\n
    expect_failure $folder {no vector "v\(vdd\)"} powerup
}

case modes_scripts_need_signoff_dir {
    expect_signoff_dir_needed {track sleep supply_step powerup}
}

finish
