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

# supply_step: three runs with known pedestals; the post script takes the larger change
proc supply_folder {name flat_na up_na down_na {up_step 0.1} {rt 50e3}} {
    set folder [run_folder $name]
    foreach run {flat up down} pedestal [list $flat_na $up_na $down_na] dv [list 0 $up_step -0.1] {
        set read [expr {$pedestal * 1e-9 * $rt}]
        set vdd [list 0 0 0.5e-6 3.3 13e-6 3.3 13.02e-6 [expr {3.3 + $dv}]]
        set offset [list 0 0 9e-6 $read 18e-6 $read 18.02e-6 [expr {$read + $rt * 10e-6}]]
        set rows {}
        foreach t [time_grid 26e-6 0.2e-6 {} [knots $vdd $offset] 5] {
            lappend rows [list $t [expr {1.5 + [pwl $offset $t]}] 1.5 [pwl $vdd $t]]
        }
        write_rows $folder supply_step_$run.dat {time v(out) v(vref) v(vdd)} $rows
    }
    return $folder
}

case supply_step_up_worse {
    set result [figures [supply_folder supply_up -12.0 -21.0 -6.0] supply_step]
    expect_figure $result supply_up_na -9.0 0.01
    expect_figure $result supply_down_na 6.0 0.01
    expect_figure $result supply_step_na 9.0 0.01
    expect_figure $result pedestal_flat_na -12.0 0.01
}

case supply_step_down_worse {
    set result [figures [supply_folder supply_down -12.0 -15.0 2.0] supply_step]
    expect_figure $result supply_step_na 14.0 0.01
}

case supply_step_wrong_direction {
    expect_failure [supply_folder supply_wrong -12.0 -21.0 -6.0 -0.1] {stepped vdd by} supply_step
}

case supply_step_missing_run {
    set folder [supply_folder supply_missing -12.0 -21.0 -6.0]
    file delete [file join $folder supply_step_down.dat]
    expect_failure $folder {no such file} supply_step
}

broken_cases supply_step [file join $scratch supply_up] supply_step_flat.dat v(vref) {no such file} supply_step

finish
