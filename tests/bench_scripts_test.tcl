# Checks of the benches/*.tcl post scripts on synthetic wrdata files

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
scratch_folder bench_scripts_test

# MC drain-source room with a dip in each edge window and lower values outside them
proc mc_points {dip_sample dip_hold} {
    return [list 0 0.05 3e-6 0.02 5.9e-6 0.5 6.2e-6 $dip_sample 6.5e-6 0.5 \
        7.9e-6 0.5 8.1e-6 $dip_hold 8.5e-6 0.5 12e-6 0.01 14e-6 0.4]
}

# pedestal
proc pedestal_folder {name pedestal_na rt dip_sample dip_hold {read_end 18e-6}} {
    set read [expr {$pedestal_na * 1e-9 * $rt}]
    set step [expr {$rt * 10e-6}]
    set vref {0 0 0.2e-6 0.9}
    set offset [list 0 0 6e-6 0.3 8e-6 0.3 9e-6 -0.05 12e-6 $read $read_end $read [expr {$read_end + 0.02e-6}] [expr {$read + $step}]]
    set x {0 0 6e-6 1.5 8e-6 1.3}
    set g {0 0 6e-6 2.0 8e-6 2.2}
    set in {0 0 1e-6 0.5}
    set mc [mc_points $dip_sample $dip_hold]

    set rows {}
    foreach t [time_grid [expr {$read_end + 8e-6}] 0.2e-6 {} [knots $vref $offset $x $g $in $mc] 3] {
        set v_ref [pwl $vref $t]
        lappend rows [list $t [pwl $mc $t] [expr {$v_ref + [pwl $offset $t]}] $v_ref [pwl $in $t] [pwl $x $t] [pwl $g $t]]
    }
    set folder [run_folder $name]
    write_rows $folder pedestal.dat {time mc_vds v(out) v(vref) v(in) v(xafe.xcore.x) v(xafe.xcore.g)} $rows
    return $folder
}

case pedestal_above_vref {
    set result [figures [pedestal_folder pedestal_above 37.0 47.5e3 0.21 0.15] pedestal]
    expect_figure $result pedestal_na 37.0 0.5
    expect_figure $result pedestal_signed_na 37.0 0.5
    expect_figure $result rt_kohm 47.5 0.05
    expect_figure $result x_sample_v 1.305 1e-6
    expect_figure $result g_sample_v 2.195 1e-6
    expect_figure $result x_step_v 0.405 1e-6
    expect_figure $result out_min_hold_v 0.85 1e-6
    expect_figure $result mc_vds_sample_edge_v 0.21 1e-6
    expect_figure $result mc_vds_hold_edge_v 0.15 1e-6
}

case pedestal_below_vref {
    set result [figures [pedestal_folder pedestal_below -37.0 47.5e3 0.15 0.21] pedestal]
    expect_figure $result pedestal_na 37.0 0.5
    expect_figure $result pedestal_signed_na -37.0 0.5
    expect_figure $result rt_kohm 47.5 0.05
    expect_figure $result mc_vds_sample_edge_v 0.15 1e-6
    expect_figure $result mc_vds_hold_edge_v 0.21 1e-6
}

case pedestal_long_hold {
    # step at 39.5 us, as the 63-cycle deck runs; with the default read end there is no step to find
    set folder [pedestal_folder pedestal_long -52.0 46.0e3 0.21 0.15 39.5e-6]
    set result [figures $folder pedestal 39.5]
    expect_figure $result pedestal_na 52.0 0.5
    expect_figure $result pedestal_signed_na -52.0 0.5
    expect_figure $result rt_kohm 46.0 0.05
    expect_failure $folder {not plausible} pedestal
}

case pedestal_garbled_read_end {
    expect_failure [file join $::scratch pedestal_above] {not a number} pedestal 18us
}

case pedestal_low_rt {
    expect_failure [pedestal_folder pedestal_low_rt 37.0 15e3 0.21 0.15] {not plausible} pedestal
}

broken_cases pedestal [file join $scratch pedestal_above] pedestal.dat v(vref) {no such file} pedestal

# inl: out - vref is 50 kOhm x the level plus a deviation given at each of the eleven levels
proc inl_folder {name deviations} {
    set vref {0 0 0.2e-6 0.9}
    set current {0 0 11e-6 0}
    set bow {}
    for {set k 0} {$k <= 10} {incr k} {
        if {$k > 0} {
            lappend current [expr {11.02e-6 + 3e-6 * ($k - 1)}] [expr {2e-6 * $k}] [expr {11e-6 + 3e-6 * $k}] [expr {2e-6 * $k}]
        }
        lappend bow [expr {2e-6 * $k}] [lindex $deviations $k]
    }

    set rows {}
    foreach t [time_grid 41e-6 0.25e-6 {} [knots $vref $current] 5] {
        set level [pwl $current $t]
        set v_ref [pwl $vref $t]
        lappend rows [list $t [expr {$v_ref + 50e3 * $level + [pwl $bow $level]}] $v_ref]
    }
    set folder [run_folder $name]
    write_rows $folder inl.dat {time v(out) v(vref)} $rows
    return $folder
}

proc parabola {peak} {
    return [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$peak * 4.0 * $k / 10.0 * (1.0 - $k / 10.0)}}]
}

case inl_bow_up {
    set result [figures [inl_folder inl_bow_up [parabola 3e-3]] inl]
    expect_figure $result inl_pct 0.3 0.005
    expect_figure $result inl_signed_pct 0.3 0.005
    expect_figure $result full_scale_v 1.0 1e-6
}

case inl_bow_down {
    set result [figures [inl_folder inl_bow_down [parabola -3e-3]] inl]
    expect_figure $result inl_pct 0.3 0.005
    expect_figure $result inl_signed_pct -0.3 0.005
    expect_figure $result full_scale_v 1.0 1e-6
}

set inl_early {0 0 0 4e-3 0 0 0 -2e-3 0 0 0}
set inl_late {0 0 0 2e-3 0 0 0 -4e-3 0 0 0}

case inl_worst_early {
    set result [figures [inl_folder inl_early $inl_early] inl]
    expect_figure $result inl_pct 0.4 0.005
    expect_figure $result inl_signed_pct 0.4 0.005
}

case inl_worst_late {
    set result [figures [inl_folder inl_late $inl_late] inl]
    expect_figure $result inl_pct 0.4 0.005
    expect_figure $result inl_signed_pct -0.4 0.005
}

case inl_worst_level_units {
    expect_figure [figures [file join $scratch inl_early] inl] inl_worst_ua 6.0 1e-6
    expect_figure [figures [file join $scratch inl_late] inl] inl_worst_ua 14.0 1e-6
}

broken_cases inl [file join $scratch inl_bow_up] inl.dat v(vref) {no such file} inl

# wake: exponential approach after the 1 us edge, then the 10 uA step at 16 us
proc wake_folder {name start final tau step} {
    set vref {0 0 0.2e-6 0.9}
    set in {0 0 0.5e-6 0.6}
    set late [list 16e-6 0 16.02e-6 $step]

    set rows {}
    foreach t [time_grid 24e-6 0.2e-6 [list 1e-6 16e-6 [expr {$tau / 40.0}]] [knots $vref $in $late] 7] {
        set out $start
        if {$t > 1e-6} {
            set out [expr {$final + ($start - $final) * exp(-($t - 1e-6) / $tau)}]
        }
        lappend rows [list $t [expr {$out + [pwl $late $t]}] [pwl $vref $t] [pwl $in $t]]
    }
    set folder [run_folder $name]
    write_rows $folder wake.dat {time v(out) v(vref) v(in)} $rows
    return $folder
}

# The band is 0.5% of the later 0.5 V step, not of the 0.8 V swing after the edge
foreach {label start} {rising 0.2 falling 1.8} {
    case wake_$label {
        set result [figures [wake_folder wake_$label $start 1.0 0.5e-6 0.5] wake]
        expect_figure $result wake_us [expr {0.5 * log(0.8 / (0.005 * 0.5))}] 0.01
        expect_figure $result tracked_v 0.1 1e-6
        expect_figure $result rt_kohm 50.0 0.01
    }
}

# Judged against out at 16 us, so only a waveform still slewing there fails
case wake_never_settled {
    expect_failure [wake_folder wake_slow 0.2 1.0 15e-6 0.5] {never settled} wake
}

case wake_small_step {
    expect_failure [wake_folder wake_small_step 0.2 1.0 0.5e-6 0.1] {moved out by only} wake
}

broken_cases wake [file join $scratch wake_rising] wake.dat v(vref) {no such file} wake

# settle: exponential step from the 8 us HOLD edge, final at 14 us
proc settle_folder {name start step tau dip_sample dip_hold} {
    set before [list 0 0 6e-6 [expr {$start + 0.2}] 8e-6 $start]
    set vref {0 0 0.2e-6 0.9}
    set in {0 0 1e-6 0.5}
    set x {0 0 6e-6 1.5 8e-6 1.3}
    set mc [mc_points $dip_sample $dip_hold]

    set rows {}
    foreach t [time_grid 14e-6 0.1e-6 [list 8e-6 14e-6 [expr {$tau / 40.0}]] [knots $before $vref $in $x $mc] 9] {
        set out [pwl $before $t]
        if {$t > 8e-6} {
            set out [expr {$start + $step * (1.0 - exp(-($t - 8e-6) / $tau))}]
        }
        lappend rows [list $t [pwl $mc $t] $out [pwl $vref $t] [pwl $in $t] [pwl $x $t]]
    }
    set folder [run_folder $name]
    write_rows $folder settle.dat {time mc_vds v(out) v(vref) v(in) v(xafe.xcore.x)} $rows
    return $folder
}

proc settle_expected {tau} {
    set left [expr {exp(-6e-6 / $tau)}]
    return [expr {-$tau * log($left + 0.005 * (1.0 - $left)) * 1e6}]
}

case settle_rising {
    set result [figures [settle_folder settle_rising 0.9 0.8 0.3e-6 0.21 0.15] settle]
    expect_figure $result settle_us [settle_expected 0.3e-6] 0.01
    expect_figure $result step_v 0.8 1e-6
    expect_figure $result out_min_hold_v 0.9 1e-6
    expect_figure $result x_sample_v 1.305 1e-6
    expect_figure $result mc_vds_sample_edge_v 0.21 1e-6
    expect_figure $result mc_vds_hold_edge_v 0.15 1e-6
}

case settle_falling {
    set result [figures [settle_folder settle_falling 1.9 -0.8 0.3e-6 0.15 0.21] settle]
    expect_figure $result settle_us [settle_expected 0.3e-6] 0.01
    expect_figure $result step_v -0.8 1e-6
    expect_figure $result out_min_hold_v [expr {1.9 - 0.8 * (1.0 - exp(-2.0 / 0.3))}] 1e-6
    expect_figure $result mc_vds_sample_edge_v 0.15 1e-6
    expect_figure $result mc_vds_hold_edge_v 0.21 1e-6
}

# Half the step, same time: the band follows the step of the run
case settle_half_step {
    set result [figures [settle_folder settle_half_step 1.9 -0.4 0.3e-6 0.21 0.15] settle]
    expect_figure $result settle_us [settle_expected 0.3e-6] 0.01
}

case settle_never_settled {
    expect_failure [settle_folder settle_slow 0.9 0.8 6e-6 0.21 0.15] {never settled} settle
}

broken_cases settle [file join $scratch settle_rising] settle.dat mc_vds {no such file} settle

# inmove: excursions outside 11 to 31 us are larger than the one inside
proc inmove_folder {name inside} {
    set in [list 0 0 0.2e-6 0.5 9e-6 0.5 9.02e-6 0.62 10e-6 0.45 {*}$inside]
    set out {0 0 1e-6 0.9 31e-6 2.4}

    set rows {}
    foreach t [time_grid 31e-6 0.2e-6 {} [knots $in $out] 13] {
        lappend rows [list $t [pwl $out $t] [pwl $in $t]]
    }
    set folder [run_folder $name]
    write_rows $folder inmove.dat {time v(out) v(in)} $rows
    return $folder
}

case inmove_peak_first {
    set result [figures [inmove_folder inmove_peak_first {11e-6 0.5 20e-6 0.512 28e-6 0.497 31e-6 0.503}] inmove]
    expect_figure $result move_mv 15.0 0.01
    expect_figure $result in_zero_v 0.5 1e-6
}

case inmove_trough_first {
    set result [figures [inmove_folder inmove_trough_first {11e-6 0.5 17e-6 0.488 25e-6 0.506 31e-6 0.501}] inmove]
    expect_figure $result move_mv 18.0 0.01
    expect_figure $result in_zero_v 0.5 1e-6
}

broken_cases inmove [file join $scratch inmove_peak_first] inmove.dat v(in) {no such file} inmove

# droop: linear drift from 9.9 to 109.9 us, then the Rt x 10 uA step at 110 us
proc droop_folder {name droop_na rt} {
    set drift [expr {$droop_na * 1e-9 * $rt}]
    set top [expr {1.0 + $drift + $rt * 10e-6}]
    set out [list 0 0 6e-6 1.2 8e-6 1.0 9.9e-6 1.0 109.9e-6 [expr {1.0 + $drift}] 110e-6 [expr {1.0 + $drift}] 110.02e-6 $top]
    set vref {0 0 0.2e-6 0.9}

    set rows {}
    foreach t [time_grid 118e-6 0.5e-6 {} [knots $out $vref] 17] {
        lappend rows [list $t [pwl $out $t] [pwl $vref $t]]
    }
    set folder [run_folder $name]
    write_rows $folder droop.dat {time v(out) v(vref)} $rows
    return $folder
}

foreach {label droop} {falling -23.0 rising 23.0} {
    case droop_$label {
        set result [figures [droop_folder droop_$label $droop 47.5e3] droop]
        expect_figure $result droop_na 23.0 0.5
        expect_figure $result droop_signed_na $droop 0.5
    }
}

case droop_low_rt {
    expect_failure [droop_folder droop_low_rt 23.0 15e3] {not plausible} droop
}

broken_cases droop [file join $scratch droop_falling] droop.dat v(out) {no such file} droop

# startup: the bias rises as 5 uA (1 - exp) from each start time given, "" for
# never; from 150 us it follows the supply at 2 %/V
proc startup_folder {name sign first_start ramp_start leak} {
    set vdd {0 0 0.2e-6 3.3 22e-6 3.3 23e-6 0 30e-6 0 130e-6 3.3 150e-6 3.3 151e-6 3.6 160e-6 3.6 200e-6 2.85}
    set tau 0.3e-6
    set breakpoints [knots $vdd]
    lappend breakpoints 22.5e-6
    set spans {}
    foreach start [list $first_start $ramp_start] {
        if {$start ne ""} {
            lappend breakpoints $start
            lappend spans $start [expr {$start + 5e-6}] [expr {$tau / 40.0}]
        }
    }

    set rows {}
    foreach t [time_grid 200e-6 0.5e-6 $spans $breakpoints 19] {
        set supply [pwl $vdd $t]
        set bias $leak
        if {$first_start ne "" && $t > $first_start && $t < 22e-6} {
            set bias [expr {5.0 * (1.0 - exp(-($t - $first_start) / $tau))}]
        } elseif {$first_start ne "" && $t >= 22e-6 && $t < 22.5e-6} {
            set bias [expr {5.0 * (22.5e-6 - $t) / 0.5e-6}]
        } elseif {$ramp_start ne "" && $t > $ramp_start} {
            set bias [expr {5.0 * (1.0 - exp(-($t - $ramp_start) / $tau))}]
            if {$t >= 150e-6} {
                set bias [expr {5.0 * (1.0 + 0.02 * ($supply - 3.3))}]
            }
        }
        lappend rows [list $t [expr {$sign * $bias}] $supply]
    }
    set folder [run_folder $name]
    write_rows $folder startup.dat {time bias_ua v(vdd)} $rows
    return $folder
}

# 95% of the ramp is 125 us, so a start at 126 us settles 1 us plus tau ln 100 after it
set startup_settle [expr {0.3 * log(100.0)}]

foreach {label sign} {positive 1 negative -1} {
    case startup_$label {
        set result [figures [startup_folder startup_$label $sign 1e-6 126e-6 0.0] startup]
        expect_figure $result start_us $startup_settle 0.01
        expect_figure $result ramp_us [expr {1.0 + $startup_settle}] 0.01
        expect_figure $result bias_ua [expr {5.0 * $sign}] 1e-6
        expect_figure $result supply_sensitivity_pct_per_v 2.0 0.001
    }
}

case startup_late {
    set result [figures [startup_folder startup_late 1 1.2e-6 125.4e-6 0.0] startup]
    expect_figure $result start_us [expr {0.2 + $startup_settle}] 0.01
    expect_figure $result ramp_us [expr {0.4 + $startup_settle}] 0.01
}

case startup_never_started {
    set result [figures [startup_folder startup_never 1 "" "" 1e-4] startup]
    expect_figure $result start_us 20.0 1e-6
    expect_figure $result ramp_us 24.0 1e-6
}

case startup_ramp_never_started {
    set result [figures [startup_folder startup_ramp_never 1 1e-6 "" 1e-4] startup]
    expect_figure $result start_us $startup_settle 0.01
    expect_figure $result ramp_us 24.0 1e-6
}

case startup_never_started_zero_current {
    set result [figures [startup_folder startup_never_zero 1 "" "" 0.0] startup]
    expect_figure $result start_us 20.0 1e-6
    expect_figure $result ramp_us 24.0 1e-6
}

broken_cases startup [file join $scratch startup_positive] startup.dat v(vdd) {no such file} startup

# frame: en_in rises at 2 us, READ from the valid rise to its fall at 22 us.
# Supply currents carry spikes just outside the active and sleep windows.
proc frame_folder {name valid read} {
    set vdd {0 0 0.2e-6 3.3}
    set vddd {0 0 0.2e-6 1.2}
    set en_in {0 0 2e-6 0 2.001e-6 1.2 4e-6 1.2 4.001e-6 0}
    set vref {0 0 0.2e-6 0.9}
    set offset [list 0 0 10e-6 0.1 14e-6 0.2 14.02e-6 0.3 17e-6 $read 22.2e-6 $read 22.3e-6 0.05]
    set hold {0 0 6e-6 0 6.001e-6 1.2 14e-6 1.2 14.001e-6 0}

    # vdd draws 0.2 mA at 2 us plus 10 uA per us when active, and a sleep
    # current rising 0.1 uA over 10.9 us so that the window length shows
    set supply_vdd [list 0 0 0.2e-6 1e-6 1.2e-6 1e-6 1.3e-6 2e-3 1.8e-6 2e-3 \
        1.9e-6 [expr {0.2e-3 - 10.0 * 0.1e-6}] 22.2e-6 [expr {0.2e-3 + 10.0 * 20.2e-6}] \
        22.3e-6 2e-3 23.5e-6 2e-3 23.6e-6 0.30e-6 34.5e-6 0.40e-6 34.6e-6 3e-6]

    # sleep draw on vddd: triangle of 0.05 to 0.25 uA at the 0.5 us clock period
    set supply_vddd {0 0 0.2e-6 0.5e-6 1.2e-6 0.5e-6 1.3e-6 1e-3 1.8e-6 1e-3 1.9e-6 60e-6 22.2e-6 60e-6 22.3e-6 1e-3 23.5e-6 1e-3}
    for {set k 0} {$k <= 43} {incr k} {
        lappend supply_vddd [expr {23.6e-6 + 0.25e-6 * $k}] [expr {$k % 2 ? 0.25e-6 : 0.05e-6}]
    }
    lappend supply_vddd 34.6e-6 3e-6

    set rows {}
    foreach t [time_grid 38e-6 0.2e-6 {} [knots $vdd $vddd $en_in $vref $offset $hold $valid $supply_vdd $supply_vddd] 23] {
        set v_ref [pwl $vref $t]
        set logic [pwl $vddd $t]
        lappend rows [list $t [expr {$v_ref + [pwl $offset $t]}] $v_ref [pwl $valid $t] [pwl $en_in $t] \
            [pwl $vdd $t] $logic [pwl $supply_vdd $t] [pwl $supply_vddd $t] \
            [expr {$t > 1e-6 ? $logic : 0.0}] [expr {$t > 6e-6 && $t < 8e-6 ? $logic : 0.0}] [pwl $hold $t]]
    }
    set folder [run_folder $name]
    write_rows $folder frame.dat {time v(out) v(vref) v(valid) v(en_in) v(vdd) v(vddd) supply_vdd supply_vddd v(xtop.pwr_on) v(xtop.sample) v(xtop.hold)} $rows
    return $folder
}

set frame_valid {0 0 16e-6 0 16.001e-6 1.2 22e-6 1.2 22.001e-6 0}

case frame_nominal {
    set result [figures [frame_folder frame_nominal $frame_valid 0.4925] frame]
    expect_figure $result read_ua 9.85 0.005
    set vdd_mw [expr {(0.2e-3 + 10.0 * 10.0005e-6) * 3.3e3}]
    expect_figure $result active_mw [expr {$vdd_mw + 60e-6 * 1.2e3}] 1e-4
    expect_figure $result active_vddd_mw 0.072 1e-5
    expect_figure $result pd_ua [expr {0.15 + 0.30 + 0.1 * (29.0005 - 23.6) / 10.9}] 1e-4
    expect_figure $result pd_vddd_ua 0.15 1e-4
    expect_figure $result pd_vdd_ua [expr {0.30 + 0.1 * (29.0005 - 23.6) / 10.9}] 1e-4
    expect_figure $result frame_us 20.0 1e-4
}

case frame_read_below_vref {
    set result [figures [frame_folder frame_below $frame_valid -0.4925] frame]
    expect_figure $result read_ua -9.85 0.005
}

# valid high from power-up and low for the frame: the only rise is at 0.1 us
case frame_valid_inverted {
    set valid {0 0 0.2e-6 1.2 16e-6 1.2 16.001e-6 0 22e-6 0 22.001e-6 1.2}
    expect_failure [frame_folder frame_inverted $valid 0.4925] {READ|valid} frame
}

case frame_read_short {
    set valid {0 0 20e-6 0 20.001e-6 1.2 22e-6 1.2 22.001e-6 0}
    expect_failure [frame_folder frame_short $valid 0.4925] {READ lasted} frame
}

broken_cases frame [file join $scratch frame_nominal] frame.dat supply_vddd {no such file} frame

# stab: gain falls 20 dB a decade through 0 dB at the unity frequency, phase
# 10 degrees a decade, so the margin is exact
proc stab_file {folder file margin unity} {
    expr {srand(29)}
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        set x [expr {0.05 * $k + ($k > 0 && $k < 180 ? 0.02 * (rand() - 0.5) : 0.0)}]
        set decades [expr {$x - log10($unity)}]
        lappend rows [list [expr {10.0 ** $x}] [expr {-20.0 * $decades}] [expr {-180.0 + $margin - 10.0 * $decades}]]
    }
    write_rows $folder $file {frequency gain_db phase_deg} $rows
}

proc stab_folder {name margins} {
    set folder [run_folder $name]
    set index 0
    foreach {margin unity} $margins {
        stab_file $folder stab_tia_$index.dat $margin $unity
        incr index
    }
    return $folder
}

case stab_worst_second {
    set result [figures [stab_folder stab_worst_second {71.0 1e5 52.0 1e6}] stab stab_tia]
    expect_figure $result stab_tia_0_pm_deg 71.0 0.01
    expect_figure $result stab_tia_1_pm_deg 52.0 0.01
    expect_figure $result stab_tia_0_unity_mhz 0.1 1e-4
    expect_figure $result stab_tia_1_unity_mhz 1.0 1e-3
    expect_figure $result pm_deg 52.0 0.01
}

case stab_worst_first {
    set result [figures [stab_folder stab_worst_first {52.0 1e6 71.0 1e5}] stab stab_tia]
    expect_figure $result stab_tia_0_pm_deg 52.0 0.01
    expect_figure $result stab_tia_1_pm_deg 71.0 0.01
    expect_figure $result pm_deg 52.0 0.01
}

case stab_unstable {
    set result [figures [stab_folder stab_unstable {45.0 1e5 -20.0 3e5 60.0 2e6}] stab stab_tia]
    expect_figure $result stab_tia_1_pm_deg -20.0 0.01
    expect_figure $result pm_deg -20.0 0.01
}

# A worse loop of another bench in the same run folder stays out
case stab_other_bench {
    set folder [stab_folder stab_other_bench {71.0 1e5 52.0 1e6}]
    stab_file $folder stab_in_0.dat 10.0 1e5
    set result [figures $folder stab stab_tia]
    expect_figure $result pm_deg 52.0 0.01
    if {[dict exists $result stab_in_0_pm_deg]} {
        error "stab_in_0.dat was read for stab_tia"
    }
}

case stab_no_unity {
    set folder [stab_folder stab_no_unity {71.0 1e5}]
    stab_file $folder stab_tia_1.dat 60.0 1e12
    expect_failure $folder {never crosses 0 dB} stab stab_tia
}

broken_cases stab [file join $scratch stab_worst_second] stab_tia_0.dat phase_deg {no loop-gain files} stab stab_tia

# Every script needs SIGNOFF_DIR
case no_signoff_dir {
    expect_signoff_dir_needed {pedestal inl wake settle inmove droop startup frame stab noise} stab_tia
}

finish
