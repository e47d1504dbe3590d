# Checks of benches/phases.tcl and benches/overload.tcl on synthetic wrdata files

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
scratch_folder phases_overload_test

# These files hold each breakpoint once and write 12 digits after the point

# phases: every gate line is a fraction of vdd. Before 0.25 us all lines sit
# at 0.3 (unresolved), by 0.27 us they reach SLEEP; each later event {t dir}
# moves a line through half vdd exactly at t with a 0.4 ns edge.
set vdd_points {0 0 1e-6 3.3}
set edge 0.2e-9

proc gate_line {sleep_level events} {
    set points [list 0 0.3 0.25e-6 0.3 0.27e-6 $sleep_level]
    set level $sleep_level
    foreach {t direction} $events {
        set target [expr {$direction eq "rise" ? 1.0 : 0.0}]
        lappend points [expr {$t - $::edge}] $level [expr {$t + $::edge}] $target
        set level $target
    }
    return $points
}

# Crossing times at the four edges for a list of gaps (ns): S0 and S2 open
# at the first edge, S1 opens at the second and fourth, S2 at the third.
# In each pair the complementary line crosses on the other side of the true one.
proc phase_events {gaps} {
    lassign $gaps g1 g2 g3 g4
    set t1 39.0100e-6
    set t2 41.0100e-6
    set t3 43.0100e-6
    set t4 44.0100e-6
    set s0_open [expr {$t1 + 0.4e-9}]
    set s2_open [expr {$t1 + 1.1e-9}]
    set s1_close [expr {$s2_open + $g1 * 1e-9}]
    set s1_open2 [expr {$t2 + 0.8e-9}]
    set s2_close2 [expr {$s1_open2 + $g2 * 1e-9}]
    set s2_open3 [expr {$t3 + 1.0e-9}]
    set s1_close3 [expr {$s2_open3 + $g3 * 1e-9}]
    set s1_open4 [expr {$t4 + 0.2e-9}]
    set s2_close4 [expr {$s1_open4 + $g4 * 1e-9}]
    # complementary lines: S0 and S1 open on their _b line last, S2 on its true line
    return [dict create \
        s0 [list $t1 fall 46.01e-6 rise] \
        s0_b [list $s0_open rise 46.012e-6 fall] \
        s1 [list [expr {$s1_close + 0.5e-9}] rise [expr {$s1_open2 - 0.8e-9}] fall \
            $s1_close3 rise [expr {$s1_open4 - 0.2e-9}] fall] \
        s1_b [list $s1_close fall $s1_open2 rise [expr {$s1_close3 + 0.8e-9}] fall $s1_open4 rise] \
        s2 [list $s2_open fall [expr {$s2_close2 + 0.4e-9}] rise $s2_open3 fall $s2_close4 rise] \
        s2_b [list [expr {$t1 + 0.6e-9}] rise $s2_close2 fall [expr {$s2_open3 - 0.5e-9}] rise [expr {$s2_close4 + 0.3e-9}] fall] \
        pwr [list 35.01e-6 rise 46.01e-6 fall] \
        pwr_b [list 35.011e-6 fall 46.011e-6 rise]]
}

# vdd draw: a spike before each window, 2 nA without vddd, 1 uA while it
# rises, 0.5 nA in SLEEP, 100 uA from WAKE
set supply_points {0 0 0.5e-6 5e-6 1e-6 0.2e-6 25.85e-6 1e-9 25.9e-6 50e-9 25.95e-6 2e-9 31e-6 2e-9
    31.001e-6 1e-6 32e-6 1e-6 32.001e-6 0.5e-9 33.1e-6 0.5e-9 33.2e-6 20e-9 33.3e-6 0.5e-9 34.9e-6 0.5e-9
    35e-6 100e-6 47e-6 100e-6}

proc phases_folder {name gaps {changes {}}} {
    set lines [phase_events $gaps]
    dict for {line events} $changes {
        dict set lines $line $events
    }
    set sleep_levels {s0 1 s0_b 0 s1 0 s1_b 1 s2 1 s2_b 0 pwr 0 pwr_b 1}
    set fractions {}
    set breakpoints [knots $::vdd_points $::supply_points]
    set spans {0.24e-6 0.28e-6 0.05e-9}
    foreach line {s0 s0_b s1 s1_b s2 s2_b pwr pwr_b} {
        set points [gate_line [dict get $sleep_levels $line] [dict get $lines $line]]
        if {[dict exists $changes ${line}_points]} {
            set points [dict get $changes ${line}_points]
        }
        lappend fractions $points
        lappend breakpoints {*}[knots $points]
    }
    foreach t {31.5e-6 39.01e-6 41.01e-6 43.01e-6 44.01e-6} {
        lappend spans [expr {$t - 2e-9}] [expr {$t + 8e-9}] 0.05e-9
    }

    set rows {}
    foreach t [time_grid 47e-6 0.2e-6 $spans $breakpoints 31 0] {
        set supply [pwl $::vdd_points $t]
        set row [list $t $supply [pwl {0 0 31e-6 0 32e-6 1.2} $t] [pwl $::supply_points $t]]
        foreach points $fractions {
            lappend row [expr {[pwl $points $t] * $supply}]
        }
        lappend rows $row
    }
    set folder [run_folder $name]
    write_rows $folder phases.dat {time v(vdd) v(vddd) supply_vdd v(xafe.s0) v(xafe.s0_b) v(xafe.s1) v(xafe.s1_b)
        v(xafe.s2) v(xafe.s2_b) v(xafe.pwr) v(xafe.pwr_b)} $rows 12
    return $folder
}

# high lines of SLEEP cross half vdd at 0.25 + 0.02 x 0.2 / 0.7 us on the 3.3 V/us ramp
set sleep_entry_v [expr {3.3 * (0.25 + 0.02 * 0.2 / 0.7)}]

proc expect_sleep {result} {
    foreach label {novddd sleep} {
        expect_figure $result ${label}_s0_closed 1.0 0
        expect_figure $result ${label}_s1_closed 0.0 0
        expect_figure $result ${label}_s2_closed 1.0 0
        expect_figure $result ${label}_pwr_on 0.0 0
    }
}

case phases_least_second {
    set result [figures [phases_folder phases_least_second {2.3 1.3 3.2 3.8}] phases]
    expect_figure $result gap_wake_sample_ns 2.3 0.001
    expect_figure $result gap_sample_hold_ns 1.3 0.001
    expect_figure $result gap_read_sample_ns 3.2 0.001
    expect_figure $result gap_sample_hold_again_ns 3.8 0.001
    expect_figure $result gap_min_ns 1.3 0.001
    expect_figure $result gap_max_ns 3.8 0.001
    expect_figure $result overlap_ns 0.0 0
    expect_figure $result overlap_count 0 0
    expect_sleep $result
    expect_figure $result sleep_from_vdd_v $sleep_entry_v 1e-3
    expect_figure $result novddd_vdd_na 2.0 1e-6
    expect_figure $result vddd_rise_vdd_na [expr {1e3 - 0.0005 * (1e3 - 2.0)}] 1e-3
    expect_figure $result sleep_vdd_na 0.5 1e-6
}

case phases_least_last {
    set result [figures [phases_folder phases_least_last {4.1 2.6 3.0 1.1}] phases]
    expect_figure $result gap_wake_sample_ns 4.1 0.001
    expect_figure $result gap_sample_hold_again_ns 1.1 0.001
    expect_figure $result gap_min_ns 1.1 0.001
    expect_figure $result gap_max_ns 4.1 0.001
}

# S1 closes before S2 has opened: a negative gap and 0.7 ns both on
case phases_make_before_break {
    set result [figures [phases_folder phases_make_before_break {2.0 1.5 -0.7 2.5}] phases]
    expect_figure $result gap_read_sample_ns -0.7 0.001
    expect_figure $result gap_min_ns -0.7 0.001
    expect_figure $result overlap_ns 0.7 0.001
    expect_figure $result overlap_count 1 0
}

# S1 gate pulse while vddd rises: a triangle to 0.8 vdd over 4 ns is above
# half vdd for 1.5 ns, S2 is closed throughout, and SLEEP restarts at full vdd
case phases_glitch_at_vddd {
    set s1 [list 0 0.3 0.25e-6 0.3 0.27e-6 0 31.5e-6 0 31.502e-6 0.8 31.504e-6 0 \
        {*}[lrange [gate_line 0 [dict get [phase_events {2.3 1.3 3.2 3.8}] s1]] 6 end]]
    set result [figures [phases_folder phases_glitch {2.3 1.3 3.2 3.8} [dict create s1_points $s1]] phases]
    expect_figure $result overlap_ns 1.5 0.001
    expect_figure $result overlap_count 1 0
    expect_figure $result sleep_from_vdd_v 3.3 1e-9
    expect_figure $result gap_min_ns 1.3 0.001
}

# S1 resolves closed at power-up and opens only at 31.5 us: the overlap runs
# from vdd at 1.2 V on the ramp, not from the start
case phases_s1_closed_without_vddd {
    set s1 [list 0 0.3 0.25e-6 0.3 0.27e-6 1 31.4998e-6 1 31.5002e-6 0 \
        {*}[lrange [gate_line 0 [dict get [phase_events {2.3 1.3 3.2 3.8}] s1]] 6 end]]
    set s1_b [list 0 0.3 0.25e-6 0.3 0.27e-6 0 31.4998e-6 0 31.5002e-6 1 \
        {*}[lrange [gate_line 1 [dict get [phase_events {2.3 1.3 3.2 3.8}] s1_b]] 6 end]]
    set result [figures [phases_folder phases_s1_closed {2.3 1.3 3.2 3.8} [dict create s1_points $s1 s1_b_points $s1_b]] phases]
    expect_figure $result novddd_s1_closed 1.0 0
    expect_figure $result sleep_s1_closed 0.0 0
    expect_figure $result overlap_ns [expr {(31.5e-6 - 1.2 / 3.3e6) * 1e9}] 0.01
    expect_figure $result overlap_count 1 0
    expect_figure $result sleep_from_vdd_v 3.3 1e-9
}

# one gate line of S0 stays put at the first edge
case phases_s0_stuck {
    set events [phase_events {2.3 1.3 3.2 3.8}]
    set folder [phases_folder phases_s0_stuck {2.3 1.3 3.2 3.8} [dict create s0_b [lrange [dict get $events s0_b] 2 end]]]
    expect_failure $folder {switch s0 does not open} phases
}

broken_cases phases [file join $scratch phases_least_second] phases.dat v(xafe.s1_b) {no such file} phases

# overload: out against vref through both frames; vref 0.9 V, vdd 3.0 V
proc overload_folder {name pedestal_na first_na rt} {
    set read [expr {$pedestal_na * 1e-9 * $rt}]
    set first [expr {$first_na * 1e-9 * $rt}]
    set vdd {0 0 0.2e-6 3.0}
    set vref {0 0 0.2e-6 0.9}
    set offset [list 0 0 1e-6 0 2e-6 1.9 6e-6 1.9 6.5e-6 0.2 8e-6 0.1 9e-6 $first 10e-6 $first \
        10.5e-6 -0.6 11e-6 -0.5 12e-6 0.2 13e-6 0.1 14e-6 $read 23e-6 $read 23.02e-6 [expr {$read + $rt * 10e-6}]]
    set g {0 0 6e-6 2.1 7e-6 2.0 7.45e-6 2.0 7.95e-6 2.0004 8e-6 2.0004}
    set x {0 0 11e-6 1.2 12.95e-6 1.4 13e-6 1.4}
    set in {0 0 1e-6 0.7}

    set rows {}
    foreach t [time_grid 27e-6 0.2e-6 {} [knots $vdd $vref $offset $g $x $in] 37 0] {
        set v_ref [pwl $vref $t]
        lappend rows [list $t [expr {$v_ref + [pwl $offset $t]}] $v_ref [pwl $vdd $t] [pwl $in $t] [pwl $x $t] [pwl $g $t]]
    }
    set folder [run_folder $name]
    write_rows $folder overload.dat {time v(out) v(vref) v(vdd) v(in) v(xafe.xcore.x) v(xafe.xcore.g)} $rows 12
    return $folder
}

case overload_above_vref {
    set result [figures [overload_folder overload_above 42.0 -23.0 47.5e3] overload]
    expect_figure $result pedestal_na 42.0 0.01
    expect_figure $result pedestal_signed_na 42.0 0.01
    expect_figure $result rt_kohm 47.5 0.001
    expect_figure $result first_read_na -23.0 0.01
    expect_figure $result first_g_move_mv 0.4 1e-6
    expect_figure $result wake_out_max_v 2.8 1e-6
    expect_figure $result wake_headroom_v 0.2 1e-6
    expect_figure $result wake_clipped_v [expr {0.9 + 47.5e3 * 30e-6 - 2.8}] 1e-6
    expect_figure $result hold_out_min_v 0.3 1e-6
    expect_figure $result x_sample_v 1.4 1e-6
}

case overload_below_vref {
    set result [figures [overload_folder overload_below -42.0 23.0 52.0e3] overload]
    expect_figure $result pedestal_na 42.0 0.01
    expect_figure $result pedestal_signed_na -42.0 0.01
    expect_figure $result rt_kohm 52.0 0.001
    expect_figure $result first_read_na 23.0 0.01
}

case overload_low_rt {
    expect_failure [overload_folder overload_low_rt 42.0 -23.0 15e3] {not plausible} overload
}

broken_cases overload [file join $scratch overload_above] overload.dat v(vref) {no such file} overload

case no_signoff_dir {
    expect_signoff_dir_needed {phases overload}
}

finish
