# Tests for scripts/measure.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts measure.tcl]
set cases_dir [file join $here cases]
set pi [expr {acos(-1.0)}]

proc expect_relative {what got want fraction} {
    expect_near $what $got $want [expr {abs($want) * $fraction}]
}

proc expect_error {what pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave \"$message\" instead of an error"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "$what failed with \"$message\", expected a message matching /$pattern/"
    }
}

# Scratch folder for generated waveforms
scratch_folder measure_test

proc write_wave {name names rows} {
    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    puts $channel " [join [lmap n $names {format %-15s $n}] { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .8e" $value}] " "]
    }
    close $channel
    return $path
}

# Uneven time grid with a repeated point at each breakpoint, as ngspice writes
proc uneven_grid {t_end step breakpoints seed} {
    expr {srand($seed)}
    set times {0.0}
    set limit [expr {int(4.0 * $t_end / $step) + 100}]
    for {set k 0} {$k < $limit} {incr k} {
        set t [expr {[lindex $times end] + $step * (0.3 + 1.4 * rand())}]
        foreach breakpoint $breakpoints {
            if {[lindex $times end] < $breakpoint && $t >= $breakpoint} {
                lappend times $breakpoint $breakpoint
            }
        }
        if {$t >= $t_end} {
            break
        }
        lappend times $t
    }
    lappend times $t_end
    return $times
}

proc exponential_wave {name v0 step tau t_edge t_end seed} {
    set rows {}
    foreach t [uneven_grid $t_end [expr {$tau / 40.0}] [list $t_edge] $seed] {
        set v $v0
        if {$t > $t_edge} {
            set v [expr {$v0 + $step * (1.0 - exp(-($t - $t_edge) / $tau))}]
        }
        lappend rows [list $t $v]
    }
    return [measure::load [write_wave $name {time v(out)} $rows]]
}

# settle: exponential steps
set t_edge 1e-6
set tau 0.4e-6
foreach {label step} {rise_091 0.91 rise_109 1.09 fall_091 -0.91 fall_109 -1.09} {
    case settle_exponential_$label {
        set data [exponential_wave settle_$label 0.3 $step $tau $t_edge 12e-6 11]
        set got [measure::settle $data v(out) $t_edge 12e-6 0.005]
        expect_relative "settling time" $got [expr {$tau * log(200.0)}] 0.002
    }
}

# settle: 0.5% band against a 2 us limit
foreach step {0.91 1.09} {
    foreach {label residue verdict} {over 0.0052 fails under 0.0048 passes} {
        case settle_limit_${label}_$step {
            set tau_limit [expr {2e-6 / log(1.0 / $residue)}]
            set data [exponential_wave limit_${label}_$step 0.2 $step $tau_limit $t_edge 14e-6 23]
            set got [measure::settle $data v(out) $t_edge 14e-6 0.005]
            if {$verdict eq "fails" && !($got > 2e-6)} {
                error "settling time $got with [expr {100 * $residue}]% left at 2 us should exceed 2 us"
            }
            if {$verdict eq "passes" && !($got < 2e-6)} {
                error "settling time $got with [expr {100 * $residue}]% left at 2 us should be under 2 us"
            }
            expect_relative "settling time" $got [expr {$tau_limit * log(200.0)}] 0.002
        }
    }
}

# A 5 mV band (STEP of 1 V) passes the 0.91 V step that a 0.5% band fails
case settle_limit_fixed_band_contrast {
    set tau_limit [expr {2e-6 / log(1.0 / 0.0052)}]
    set data [exponential_wave limit_over_0.91 0.2 0.91 $tau_limit $t_edge 14e-6 23]
    set got [measure::settle $data v(out) $t_edge 14e-6 0.005 1.0]
    if {!($got < 2e-6)} {
        error "a 5 mV band gave $got, the case no longer separates the two bands"
    }
}

# settle: explicit STEP sets the band
case settle_explicit_step {
    set data [exponential_wave explicit 0.0 1.0 $tau $t_edge 12e-6 31]
    expect_relative "STEP 1 V" [measure::settle $data v(out) $t_edge 12e-6 0.005 1.0] [expr {$tau * log(200.0)}] 0.002
    expect_relative "STEP 2 V" [measure::settle $data v(out) $t_edge 12e-6 0.005 2.0] [expr {$tau * log(100.0)}] 0.002
    expect_relative "STEP 0.5 V" [measure::settle $data v(out) $t_edge 12e-6 0.005 0.5] [expr {$tau * log(400.0)}] 0.002
    expect_relative "STEP -2 V" [measure::settle $data v(out) $t_edge 12e-6 0.005 -2.0] [expr {$tau * log(100.0)}] 0.002
}

# settle: ringing, the last exit from the band counts
proc ringing_error {t tau omega} {
    return [expr {exp(-$t / $tau) * cos($omega * $t)}]
}

case settle_ringing_last_exit {
    set tau_ring 1e-6
    set omega [expr {2.0 * $pi * 1e6}]
    set rows {}
    foreach t [uneven_grid 12e-6 2.5e-9 [list $t_edge] 41] {
        set v 0.1
        if {$t > $t_edge} {
            set v [expr {0.1 + 1.0 * (1.0 - [ringing_error [expr {$t - $t_edge}] $tau_ring $omega])}]
        }
        lappend rows [list $t $v]
    }
    set data [measure::load [write_wave ringing {time v(out)} $rows]]
    set got [measure::settle $data v(out) $t_edge 12e-6 0.005]

    # reference from the analytic waveform: last band crossing before the envelope meets the band
    set envelope_entry [expr {$tau_ring * log(200.0)}]
    set previous $envelope_entry
    set found 0
    for {set k 1} {$k <= 200000} {incr k} {
        set t [expr {$envelope_entry - $k * 1e-10}]
        if {abs([ringing_error $t $tau_ring $omega]) > 0.005} {
            set found 1
            break
        }
        set previous $t
    }
    if {!$found} {
        error "no analytic band exit found"
    }
    set low $t
    set high $previous
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {abs([ringing_error $middle $tau_ring $omega]) > 0.005} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expect_relative "ringing settling time" $got $low 0.002

    set first_entry 0.25e-6
    if {!($got > 10 * $first_entry)} {
        error "settling time $got is near the first band entry $first_entry"
    }
}

case settle_never_settles {
    set rows {}
    foreach t [uneven_grid 10e-6 5e-9 {} 53] {
        lappend rows [list $t [expr {1.0 + 0.05 * sin(2.0 * $pi * 1e6 * $t)}]]
    }
    set data [measure::load [write_wave unsettled {time v(out)} $rows]]
    expect_error "ringing to the end" {never settled} {measure::settle $data v(out) 1e-6 10e-6 0.005 1.0}
}

case settle_zero_step {
    set data [measure::load [write_wave flat {time v(out)} {{0 1.0} {1e-6 1.0} {2e-6 1.0}}]]
    expect_error "flat waveform" {zero or not finite} {measure::settle $data v(out) 0 2e-6 0.005}
    expect_error "STEP of 0" {zero or not finite} {measure::settle $data v(out) 0 2e-6 0.005 0}
}

# inl: bowed transfer with the worst point at mid-scale
proc bowed {bow} {
    set levels {}
    set values {}
    for {set k 0} {$k <= 10} {incr k} {
        set level [expr {$k * 2e-6}]
        lappend levels $level
        lappend values [expr {0.2 + 5e4 * $level + $bow * $level * ($level - 20e-6)}]
    }
    return [list $levels $values]
}

case inl_bow {
    lassign [measure::inl {*}[bowed 5e7]] worst signed index
    expect_near "worst" $worst 0.5 1e-9
    expect_near "signed" $signed -0.5 1e-9
    expect_equal "index" $index 5
}

case inl_bow_negated {
    lassign [measure::inl {*}[bowed -5e7]] worst signed index
    expect_near "worst" $worst 0.5 1e-9
    expect_near "signed" $signed 0.5 1e-9
    expect_equal "index" $index 5
}

case inl_bow_doubled {
    lassign [measure::inl {*}[bowed 1e8]] worst signed index
    expect_near "worst" $worst 1.0 1e-9
    expect_near "signed" $signed -1.0 1e-9
}

case inl_errors {
    lassign [bowed 5e7] levels values
    expect_error "mismatched lengths" {levels but} {measure::inl $levels [lrange $values 1 end]}
    expect_error "zero full scale" {full scale is zero} {measure::inl {0 1e-6 2e-6} {0.5 0.6 0.5}}
    expect_error "two points" {at least 3} {measure::inl {0 1e-6} {0.1 0.2}}
    expect_error "word in values" {not a number} {measure::inl {0 1e-6 2e-6} {0.1 x 0.3}}
}

# line: an exact line, a negative slope, a scattered set whose fit is known by hand
case line_exact {
    lassign [measure::line {0 10e-6 20e-6} {0.01 0.51 1.01}] intercept slope
    expect_near "intercept" $intercept 0.01 1e-12
    expect_relative "slope" $slope 50e3 1e-9
}

case line_falling {
    lassign [measure::line {0 10e-6 20e-6} {1.01 0.51 0.01}] intercept slope
    expect_near "intercept" $intercept 1.01 1e-12
    expect_relative "slope" $slope -50e3 1e-9
}

case line_scattered {
    # points 0/1, 1/2, 2/2 give slope 0.5 and intercept 7/6
    lassign [measure::line {0 1 2} {1 2 2}] intercept slope
    expect_near "intercept" $intercept [expr {7.0 / 6}] 1e-12
    expect_near "slope" $slope 0.5 1e-12
}

case line_errors {
    expect_error "mismatched lengths" {abscissae but} {measure::line {0 1 2} {1 2}}
    expect_error "one point" {at least 2} {measure::line {0} {1}}
    expect_error "equal abscissae" {no slope} {measure::line {1 1 1} {0 1 2}}
    expect_error "word in values" {not a number} {measure::line {0 1 2} {0 x 2}}
}

# phase_margin: analytic loops on a log grid
proc log_grid {first_decade last_decade per_decade} {
    set frequencies {}
    for {set k 0} {$k <= ($last_decade - $first_decade) * $per_decade} {incr k} {
        lappend frequencies [expr {10.0 ** ($first_decade + double($k) / $per_decade)}]
    }
    return $frequencies
}

proc two_pole_unity {dc p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {$dc / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2)) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc two_pole_margin {dc p1 p2} {
    set unity [two_pole_unity $dc $p1 $p2]
    return [expr {180.0 - (atan($unity / $p1) + atan($unity / $p2)) * 180.0 / $::pi}]
}

proc two_pole_for_margin {dc p1 target} {
    set low $p1
    set high [expr {$p1 * $dc * 1e3}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[two_pole_margin $dc $p1 $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc two_pole_data {name dc p1 p2 {offset_db 0.0}} {
    set rows {}
    foreach f [log_grid 1 9 20] {
        set gain [expr {20.0 * log10($dc / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))) + $offset_db}]
        set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 180.0 / $::pi}]
        lappend rows [list $f $gain $phase]
    }
    return [measure::load [write_wave $name {frequency loop_db loop_phase} $rows]]
}

foreach target {60 45} {
    case phase_margin_two_pole_$target {
        set p2 [two_pole_for_margin 1000.0 1e3 $target]
        set data [two_pole_data two_pole_$target 1000.0 1e3 $p2]
        lassign [measure::phase_margin $data loop_db loop_phase] margin unity
        expect_near "phase margin" $margin [two_pole_margin 1000.0 1e3 $p2] 0.5
        expect_relative "unity-gain frequency" $unity [two_pole_unity 1000.0 1e3 $p2] 0.01
    }
}

# Three poles at 10 Hz take the phase past -180 degrees before two zeros at
# 1 kHz bring it back, so the written phase wraps to +180 on the way.
case phase_margin_wrapped_phase {
    set rows {}
    foreach f [log_grid 0 9 20] {
        set real 1.0
        set imaginary 0.0
        set magnitude 1e8
        set phase 0.0
        foreach {corner power} {10.0 -3 1e3 2 3e5 -1} {
            set magnitude [expr {$magnitude * (1 + ($f / $corner) ** 2) ** (0.5 * $power)}]
            set phase [expr {$phase + $power * atan($f / $corner)}]
        }
        set wrapped [expr {atan2(sin($phase), cos($phase)) * 180.0 / $::pi}]
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $wrapped]
    }
    set wraps 0
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {abs([lindex $b 2] - [lindex $a 2]) > 180} {
            incr wraps
        }
    }
    if {$wraps == 0} {
        error "the phase data never wraps, the case tests nothing"
    }
    set data [measure::load [write_wave wrapped {frequency loop_db loop_phase} $rows]]
    lassign [measure::phase_margin $data loop_db loop_phase] margin unity

    # exact unity point of the same loop by bisection
    set low 1e3
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude 1e8
        foreach {corner power} {10.0 -3 1e3 2 3e5 -1} {
            set magnitude [expr {$magnitude * (1 + ($middle / $corner) ** 2) ** (0.5 * $power)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach {corner power} {10.0 -3 1e3 2 3e5 -1} {
        set phase [expr {$phase + $power * atan($low / $corner)}]
    }
    expect_near "phase margin" $margin [expr {180.0 + $phase * 180.0 / $::pi}] 0.5
    expect_relative "unity-gain frequency" $unity $low 0.01
}

# Three poles near 1 kHz put the unity point past -180 degrees, where only
# the unwrapped phase gives the negative margin.
case phase_margin_unstable_unwrapped {
    set corners {1e3 2e3 3e3}
    set rows {}
    foreach f [log_grid 1 8 20] {
        set magnitude 1000.0
        set phase 0.0
        foreach corner $corners {
            set magnitude [expr {$magnitude / sqrt(1 + ($f / $corner) ** 2)}]
            set phase [expr {$phase - atan($f / $corner)}]
        }
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] [expr {atan2(sin($phase), cos($phase)) * 180.0 / $::pi}]]
    }
    set data [measure::load [write_wave unstable {frequency loop_db loop_phase} $rows]]
    lassign [measure::phase_margin $data loop_db loop_phase] margin unity

    set low 1e3
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude 1000.0
        foreach corner $corners {
            set magnitude [expr {$magnitude / sqrt(1 + ($middle / $corner) ** 2)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach corner $corners {
        set phase [expr {$phase - atan($low / $corner)}]
    }
    set reference [expr {180.0 + $phase * 180.0 / $::pi}]
    if {$reference >= 0} {
        error "reference margin $reference is not negative, the case tests nothing"
    }
    expect_near "phase margin" $margin $reference 0.5
    expect_relative "unity-gain frequency" $unity $low 0.01
}

# Gain linear in log frequency on a coarse grid: 0 dB falls exactly at 100 kHz
case phase_margin_log_interpolation {
    set rows {}
    foreach f {3.0 30.0 300.0 3e3 3e4 3e5 3e6} {
        set x [expr {log10($f)}]
        lappend rows [list $f [expr {20.0 * (5.0 - $x)}] [expr {-90.0 - 10.0 * ($x - 1.0)}]]
    }
    set data [measure::load [write_wave coarse {frequency loop_db loop_phase} $rows]]
    lassign [measure::phase_margin $data loop_db loop_phase] margin unity
    expect_relative "unity-gain frequency" $unity 1e5 1e-6
    expect_near "phase margin" $margin 50.0 1e-6
}

# Gain dips below 0 dB three times, the last crossing has the least margin
case phase_margin_smallest_of_several {
    set rows {}
    foreach f [log_grid 1 6 200] {
        set x [expr {log10($f)}]
        lappend rows [list $f [expr {10.0 * cos($::pi * ($x - 1)) + 2.0}] [expr {-90.0 - 15.0 * ($x - 1)}]]
    }
    set data [measure::load [write_wave several {frequency loop_db loop_phase} $rows]]
    lassign [measure::phase_margin $data loop_db loop_phase] margin unity
    set x_last [expr {1 + acos(-0.2) / $::pi + 4}]
    expect_near "phase margin" $margin [expr {90.0 - 15.0 * ($x_last - 1)}] 0.05
    expect_relative "unity-gain frequency" $unity [expr {10.0 ** $x_last}] 0.01
}

case phase_margin_no_unity {
    set data [two_pole_data low_gain 1000.0 1e3 1e6 -80.0]
    expect_error "gain below 0 dB" {never crosses 0 dB} {measure::phase_margin $data loop_db loop_phase}
    set data [two_pole_data high_gain 1e12 1e3 1e6]
    expect_error "gain above 0 dB" {never crosses 0 dB} {measure::phase_margin $data loop_db loop_phase}
}

# worst picks
case worst_picks {
    expect_equal "worst_min {1 2}" [measure::worst_min {1 2}] 1.0
    expect_equal "worst_min {2 1}" [measure::worst_min {2 1}] 1.0
    expect_equal "worst_max {1 2}" [measure::worst_max {1 2}] 2.0
    expect_equal "worst_max {2 1}" [measure::worst_max {2 1}] 2.0
    expect_equal "worst_min negative" [measure::worst_min {-1e-3 2.5e-3 -4e-3}] -0.004
    expect_error "worst_min of nothing" {empty list} {measure::worst_min {}}
    expect_error "worst_max of a word" {not a number} {measure::worst_max {1 fast 2}}
}

# Ramp: linear, so every answer is exact
set ramp_rows {}
foreach t [uneven_grid 1e-6 7e-9 {} 61] {
    lappend ramp_rows [list $t [expr {1.0 + 2e6 * $t}]]
}
set ramp [measure::load [write_wave ramp {time v(ramp)} $ramp_rows]]

case ramp_at {
    expect_near "at 0.3337 us" [measure::at $ramp v(ramp) 0.3337e-6] 1.6674 1e-6
    expect_near "at start" [measure::at $ramp v(ramp) 0] 1.0 1e-9
    expect_near "at end" [measure::at $ramp v(ramp) 1e-6] 3.0 1e-6
    expect_error "before start" {outside the scale} {measure::at $ramp v(ramp) -1e-9}
    expect_error "after end" {outside the scale} {measure::at $ramp v(ramp) 1.01e-6}
}

case ramp_average_span {
    expect_near "average" [measure::average $ramp v(ramp) 0.1234e-6 0.7771e-6] [expr {1.0 + 1e6 * (0.1234e-6 + 0.7771e-6)}] 1e-6
    expect_near "span" [measure::span $ramp v(ramp) 0.1234e-6 0.7771e-6] [expr {2e6 * (0.7771e-6 - 0.1234e-6)}] 1e-6
    expect_error "reversed window" {not before} {measure::average $ramp v(ramp) 0.5e-6 0.2e-6}
    expect_error "empty window" {not before} {measure::span $ramp v(ramp) 0.5e-6 0.5e-6}
    expect_error "window past end" {outside the scale} {measure::average $ramp v(ramp) 0.5e-6 2e-6}
}

case ramp_crossing {
    expect_near "rise through 2 V" [measure::crossing $ramp v(ramp) 2.0 rise 1] 0.5e-6 1e-12
    expect_near "rise after 0.2 us" [measure::crossing $ramp v(ramp) 2.0 rise 1 0.2e-6] 0.5e-6 1e-12
    expect_error "fall on a ramp" {0 fall crossings} {measure::crossing $ramp v(ramp) 2.0 fall 1}
    expect_error "rise after it happened" {0 rise crossings} {measure::crossing $ramp v(ramp) 2.0 rise 1 0.6e-6}
    expect_error "bad direction" {rise or fall} {measure::crossing $ramp v(ramp) 2.0 up 1}
    expect_error "crossing 0" {positive integer} {measure::crossing $ramp v(ramp) 2.0 rise 0}
}

# Sine at 1 MHz over 3 us
set sine_rows {}
foreach t [uneven_grid 3e-6 2e-9 {} 71] {
    lappend sine_rows [list $t [expr {sin(2.0 * $pi * 1e6 * $t)}] [expr {1e-3 * cos(2.0 * $pi * 1e6 * $t)}]]
}
set sine [measure::load [write_wave sine {time v(sine) i(vvdd)} $sine_rows]]

case sine_at {
    expect_near "at 0.25 us" [measure::at $sine v(sine) 0.25e-6] 1.0 1e-4
    expect_near "at 1.1 us" [measure::at $sine v(sine) 1.1e-6] [expr {sin(2.0 * $pi * 0.1)}] 1e-4
    expect_near "current at 0.5 us" [measure::at $sine i(vvdd) 0.5e-6] -1e-3 1e-7
}

case sine_average {
    expect_near "full period" [measure::average $sine v(sine) 0.3e-6 1.3e-6] 0.0 1e-4
    expect_relative "half period" [measure::average $sine v(sine) 0 0.5e-6] [expr {2.0 / $pi}] 1e-3
    expect_relative "odd window" [measure::average $sine v(sine) 0.1e-6 0.2e-6] \
        [expr {(cos(0.2 * $pi) - cos(0.4 * $pi)) / (2.0 * $pi * 1e6 * 0.1e-6)}] 1e-3
}

case sine_span {
    expect_relative "rising part" [measure::span $sine v(sine) 0.1e-6 0.2e-6] [expr {sin(0.4 * $pi) - sin(0.2 * $pi)}] 1e-3
    expect_relative "over a peak" [measure::span $sine v(sine) 0.2e-6 0.3e-6] [expr {1.0 - sin(0.4 * $pi)}] 1e-2
    expect_relative "whole waveform" [measure::span $sine v(sine) 0 3e-6] 2.0 1e-4
}

case sine_extremes {
    expect_relative "trough" [measure::minimum $sine v(sine) 0 1e-6] -1.0 1e-4
    expect_relative "peak" [measure::maximum $sine v(sine) 0 1e-6] 1.0 1e-4
    expect_relative "rising part low end" [measure::minimum $sine v(sine) 0.1e-6 0.2e-6] [expr {sin(0.2 * $pi)}] 1e-3
    expect_relative "rising part high end" [measure::maximum $sine v(sine) 0.1e-6 0.2e-6] [expr {sin(0.4 * $pi)}] 1e-3
    expect_error "outside the scale" {} {measure::minimum $sine v(sine) 0 9e-6}
}

case sine_crossing_edges {
    set rise [measure::crossing $sine v(sine) 0.5 rise 1]
    set fall [measure::crossing $sine v(sine) 0.5 fall 1]
    expect_near "rise through 0.5" $rise [expr {1e-6 / 12.0}] 1e-10
    expect_near "fall through 0.5" $fall [expr {5e-6 / 12.0}] 1e-10
    if {abs($rise - $fall) < 0.3e-6} {
        error "rise $rise and fall $fall are not a third of a period apart"
    }
    expect_near "second rise" [measure::crossing $sine v(sine) 0.5 rise 2] [expr {1e-6 + 1e-6 / 12.0}] 1e-10
    expect_near "rise after 0.5 us" [measure::crossing $sine v(sine) 0.5 rise 1 0.5e-6] [expr {1e-6 + 1e-6 / 12.0}] 1e-10
    expect_near "third fall" [measure::crossing $sine v(sine) -0.5 fall 3] [expr {2e-6 + 7e-6 / 12.0}] 1e-10
    expect_error "fourth rise" {3 rise crossings} {measure::crossing $sine v(sine) 0.5 rise 4}
}

case column_lookup {
    expect_equal "scale column length" [llength [measure::column $sine time]] [llength $sine_rows]
    expect_error "absent vector" {present: time, v\(sine\), i\(vvdd\)} {measure::column $sine v(out)}
}

# Repeated scale point at a step
case repeated_time_point {
    set data [measure::load [file join $cases_dir measure_repeated_time.dat]]
    expect_near "at the step" [measure::at $data v(out) 1e-6] 1.0 0
    expect_near "before the step" [measure::at $data v(out) 0.5e-6] 0.0 0
    expect_near "average" [measure::average $data v(out) 0 2e-6] 0.5 1e-12
    expect_near "crossing" [measure::crossing $data v(out) 0.5 rise 1] 1e-6 0
}

# Garbled files
case load_missing_file {
    set path [file join $cases_dir measure_missing.dat]
    if {[file exists $path]} {
        error "$path exists"
    }
    expect_error "missing file" {no such file} {measure::load $path}
}

foreach {name pattern} {
    empty           {empty file}
    header_only     {0 data rows}
    no_names        {holds no vector names}
    numbers_header  {header holds numbers}
    short_row       {:3: 2 values, header has 3}
    word            {:3: "high" is not a number}
    nan             {:3: non-finite value "nan"}
    inf             {:3: non-finite value "-inf"}
    decreasing      {:4: time decreases}
    one_row         {1 data rows}
    complex         {repeated vector name}
} {
    case load_$name {
        set path [file join $cases_dir measure_$name.dat]
        if {![file isfile $path]} {
            error "case file $path is missing, run tests/cases/make_measure_cases.tcl"
        }
        expect_error "load of measure_$name.dat" $pattern {measure::load $path}
    }
}

# Real ngspice output: RC step written with wrdata
case load_ngspice_wrdata {
    set deck [file join $scratch rc.cir]
    set wave [file join $scratch rc.dat]
    set channel [open $deck w]
    puts $channel "* rc step for the wrdata format
vin in 0 pulse(0 1 1u 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 6u
let iin = -i(vin)
wrdata $wave v(in) v(out) i(vin) iin
.endc
.end"
    close $channel
    exec ngspice -b $deck 2>@1
    set data [measure::load $wave]
    expect_equal "names" [dict get $data names] {time v(in) v(out) i(vin) iin}
    set t_edge [measure::crossing $data v(in) 0.5 rise 1]
    expect_near "input edge" $t_edge 1.0005e-6 1e-9
    expect_near "v(out) at 2 us" [measure::at $data v(out) 2e-6] [expr {1.0 - exp(-(2e-6 - 1.0005e-6) / 1e-6)}] 2e-3
    expect_near "iin at 3 us" [measure::at $data iin 3e-6] [expr {1e-3 * exp(-(3e-6 - 1.0005e-6) / 1e-6)}] 2e-6
    expect_relative "50% delay" [expr {[measure::crossing $data v(out) 0.5 rise 1] - $t_edge}] [expr {1e-6 * log(2.0)}] 0.01
}

# Transimpedance from a 10 uA step: 0.5 V is 50 kOhm, a falling step or 0.15 V is refused
proc step_wave {name before after} {
    measure::load [write_wave $name {time v(out)} [list {0 1.0} {1e-6 1.0} [list 1.5e-6 $before] [list 2e-6 $before] [list 2.02e-6 $after] [list 3e-6 $after]]]
}

case transimpedance_half_volt {
    expect_relative "Rt" [measure::transimpedance [step_wave rt_half 1.6 2.1] 1.9e-6 2.9e-6] 50e3 1e-9
}

case transimpedance_falling_step {
    expect_error "falling step" {not plausible} {measure::transimpedance [step_wave rt_falling 2.1 1.6] 1.9e-6 2.9e-6}
}

case transimpedance_small_step {
    expect_error "0.15 V step" {not plausible} {measure::transimpedance [step_wave rt_small 1.6 1.75] 1.9e-6 2.9e-6}
}

# Reading at the input: out 1 mV below vref at 1.9 us, then a 0.5 V step, is -20 nA at
# 50 kOhm; 1 mV above, with 0.4 V, is +25 nA at 40 kOhm
proc read_wave {name offset step} {
    set low [expr {1.5 + $offset}]
    set high [expr {$low + $step}]
    measure::load [write_wave $name {time v(out) v(vref)} [list {0 1.0 1.5} {1e-6 1.0 1.5} [list 1.5e-6 $low 1.5] [list 2e-6 $low 1.5] [list 2.02e-6 $high 1.5] [list 3e-6 $high 1.5]]]
}

case read_current_below_vref {
    lassign [measure::read_current [read_wave read_below -1e-3 0.5] 1.9e-6 2.9e-6] current rt
    expect_relative "reading" $current -20.0 1e-9
    expect_relative "Rt" $rt 50e3 1e-9
}

case read_current_above_vref {
    lassign [measure::read_current [read_wave read_above 1e-3 0.4] 1.9e-6 2.9e-6] current rt
    expect_relative "reading" $current 25.0 1e-9
    expect_relative "Rt" $rt 40e3 1e-9
}

case read_current_no_step {
    expect_error "no step" {not plausible} {measure::read_current [read_wave read_flat 1e-3 0] 1.9e-6 2.9e-6}
}

finish
