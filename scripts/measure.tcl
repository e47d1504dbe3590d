# Waveform measurements on ngspice wrdata files

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Number parsing
proc measure::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
            error "$where: non-finite value \"$text\""
        }
        error "$where: \"$text\" is not a number"
    }
    # scan reads decimal only, so a value such as 010 is never taken as octal
    set value [scan $text %g]
    if {!($value > -Inf && $value < Inf)} {
        error "$where: non-finite value \"$text\""
    }
    return $value
}

proc measure::numbers {values where} {
    if {[llength $values] == 0} {
        error "$where: empty list"
    }
    set result {}
    foreach value $values {
        lappend result [number $value $where]
    }
    return $result
}

# Loading
proc measure::load {file} {
    variable number_pattern
    if {![file isfile $file]} {
        error "load: no such file: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "load: empty file: $file"
    }
    set lines [split $text \n]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "load: $file:1: header line holds no vector names"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "load: $file:1: header holds numbers, not vector names (was the deck run with set wr_vecnames?)"
        }
    }
    # ngspice writes a complex vector as two columns under the same name
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "load: $file:1: repeated vector name in header ($names), save real vectors such as vdb() and cph() with let"
    }

    set width [llength $names]
    set rows 0
    set previous {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "load: $file:$line_number: [llength $fields] values, header has $width"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "load: $file:$line_number"]
        }

        # equal consecutive scale points are kept, ngspice writes them at breakpoints
        set scale [lindex $row 0]
        if {$previous ne "" && $scale < $previous} {
            error "load: $file:$line_number: [lindex $names 0] decreases from $previous to $scale"
        }
        set previous $scale
        set column 0
        foreach value $row {
            lappend columns($column) $value
            incr column
        }
        incr rows
    }
    if {$rows < 2} {
        error "load: $file: $rows data rows, at least 2 are needed"
    }
    if {[lindex $columns(0) end] <= [lindex $columns(0) 0]} {
        error "load: $file: [lindex $names 0] does not advance"
    }

    set data [dict create file $file names $names scale [lindex $names 0] rows $rows]
    set table [dict create]
    set column 0
    foreach name $names {
        dict set table $name $columns($column)
        incr column
    }
    dict set data columns $table
    return $data
}

# Column access
proc measure::column {data name} {
    if {![dict exists $data columns $name]} {
        error "column: no vector \"$name\" in [dict get $data file]; present: [join [dict get $data names] {, }]"
    }
    return [dict get $data columns $name]
}

proc measure::scale_of {data} {
    return [dict get $data columns [dict get $data scale]]
}

# Scale bounds
proc measure::inside {times t where} {
    set first [lindex $times 0]
    set last [lindex $times end]
    # Accept a point a hair past either end and clamp it, because a computed
    # time such as 5*2e-6 can miss the last written point by one rounding step.
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t < $first - $slack || $t > $last + $slack} {
        error "$where: $t is outside the scale ($first to $last)"
    }
    return [expr {min(max($t, $first), $last)}]
}

# Linear interpolation
proc measure::interpolate {times values t} {
    # at a repeated scale point this gives the later sample
    set index [lsearch -bisect -real $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Points of [t0,t1] with interpolated ends
proc measure::window {times values t0 t1} {
    set window_times [list $t0]
    set window_values [list [interpolate $times $values $t0]]
    set count [llength $times]
    for {set index [expr {max([lsearch -bisect -real $times $t0], 0)}]} {$index < $count} {incr index} {
        set t [lindex $times $index]
        if {$t >= $t1} {
            break
        }
        if {$t > $t0} {
            lappend window_times $t
            lappend window_values [lindex $values $index]
        }
    }
    lappend window_times $t1
    lappend window_values [interpolate $times $values $t1]
    return [list $window_times $window_values]
}

proc measure::interval {data t0 t1 where} {
    set t0 [number $t0 $where]
    set t1 [number $t1 $where]
    if {$t0 >= $t1} {
        error "$where: start $t0 is not before end $t1"
    }
    set times [scale_of $data]
    return [list [inside $times $t0 $where] [inside $times $t1 $where]]
}

# Point measurements
proc measure::at {data name t} {
    set values [column $data $name]
    set times [scale_of $data]
    set t [inside $times [number $t "at $name"] "at $name"]
    return [interpolate $times $values $t]
}

proc measure::average {data name t0 t1} {
    set values [column $data $name]
    lassign [interval $data $t0 $t1 "average $name"] t0 t1
    lassign [window [scale_of $data] $values $t0 $t1] times samples
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $samples 0 end-1] vb [lrange $samples 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::span {data name t0 t1} {
    set values [column $data $name]
    lassign [interval $data $t0 $t1 "span $name"] t0 t1
    lassign [window [scale_of $data] $values $t0 $t1] times samples
    return [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
}

proc measure::minimum {data name t0 t1} {
    set values [column $data $name]
    lassign [interval $data $t0 $t1 "minimum $name"] t0 t1
    lassign [window [scale_of $data] $values $t0 $t1] times samples
    return [tcl::mathfunc::min {*}$samples]
}

proc measure::maximum {data name t0 t1} {
    set values [column $data $name]
    lassign [interval $data $t0 $t1 "maximum $name"] t0 t1
    lassign [window [scale_of $data] $values $t0 $t1] times samples
    return [tcl::mathfunc::max {*}$samples]
}

# Level crossing
proc measure::crossing {data name level direction n {t0 ""}} {
    set where "crossing $name"
    set values [column $data $name]
    set times [scale_of $data]
    set level [number $level $where]
    if {$direction ni {rise fall}} {
        error "$where: direction must be rise or fall, not \"$direction\""
    }
    if {![string is integer -strict $n] || $n < 1} {
        error "$where: crossing number must be a positive integer, not \"$n\""
    }
    if {$t0 eq ""} {
        set t0 [lindex $times 0]
    } else {
        set t0 [inside $times [number $t0 $where] $where]
    }
    lassign [window $times $values $t0 [lindex $times end]] times values

    # a sample exactly at the level counts as above it
    set found 0
    set t_previous [lindex $times 0]
    set v_previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$v_previous < $level && $v >= $level}]
        set falling [expr {$v_previous >= $level && $v < $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            incr found
            if {$found == $n} {
                return [expr {$t_previous + ($t - $t_previous) * ($level - $v_previous) / ($v - $v_previous)}]
            }
        }
        set t_previous $t
        set v_previous $v
    }
    error "$where: $found $direction crossings of $level after $t0, crossing $n was asked for"
}

# Settling time
proc measure::settle {data name t_edge t_final band_fraction {step ""}} {
    set where "settle $name"
    set values [column $data $name]
    set times [scale_of $data]
    lassign [interval $data $t_edge $t_final $where] t_edge t_final
    set band_fraction [number $band_fraction $where]
    if {$band_fraction <= 0} {
        error "$where: band fraction must be positive, not $band_fraction"
    }

    set final [interpolate $times $values $t_final]
    if {$step eq ""} {
        set step [expr {$final - [interpolate $times $values $t_edge]}]
    } else {
        set step [number $step $where]
    }
    if {!($step > -Inf && $step < Inf) || $step == 0} {
        error "$where: step $step is zero or not finite, no band can be set"
    }
    set band [expr {$band_fraction * abs($step)}]

    # Check the last 2% of the interval first, because a waveform still
    # outside the band there has no settling time to report.
    set tail_start [expr {$t_final - 0.02 * ($t_final - $t_edge)}]
    lassign [window $times $values $tail_start $t_final] tail_times tail_values
    foreach t $tail_times v $tail_values {
        if {abs($v - $final) > $band} {
            error "$where: still [expr {$v - $final}] from final $final at $t, outside the band of $band, never settled by $t_final"
        }
    }

    lassign [window $times $values $t_edge $t_final] times values
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return 0.0
    }

    # interpolate to the band edge on the way in
    set error_out [expr {[lindex $values $index] - $final}]
    set error_in [expr {[lindex $values $index+1] - $final}]
    set edge [expr {$error_out > 0 ? $band : -$band}]
    set t_out [lindex $times $index]
    set t_in [lindex $times $index+1]
    set t_exit [expr {$t_out + ($t_in - $t_out) * ($error_out - $edge) / ($error_out - $error_in)}]
    return [expr {$t_exit - $t_edge}]
}

# Integral nonlinearity against the endpoint line
proc measure::inl {levels values} {
    if {[llength $levels] != [llength $values]} {
        error "inl: [llength $levels] levels but [llength $values] values"
    }
    if {[llength $levels] < 3} {
        error "inl: [llength $levels] points, at least 3 are needed"
    }
    set levels [numbers $levels "inl levels"]
    set values [numbers $values "inl values"]

    set l0 [lindex $levels 0]
    set v0 [lindex $values 0]
    set full_level [expr {[lindex $levels end] - $l0}]
    set full_scale [expr {[lindex $values end] - $v0}]
    if {$full_scale == 0} {
        error "inl: first and last values are equal, full scale is zero"
    }
    if {$full_level == 0} {
        error "inl: first and last levels are equal, no endpoint line"
    }
    set slope [expr {$full_scale / $full_level}]

    set worst 0.0
    set worst_index 0
    set index 0
    foreach level $levels value $values {
        set deviation [expr {100.0 * ($value - $v0 - $slope * ($level - $l0)) / abs($full_scale)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_index $index
        }
        incr index
    }
    return [list [expr {abs($worst)}] $worst $worst_index]
}

# Least-squares line through (x, y) points: intercept and slope
proc measure::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "line: [llength $xs] abscissae but [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "line: [llength $xs] points, at least 2 are needed"
    }
    set xs [numbers $xs "line abscissae"]
    set ys [numbers $ys "line values"]

    set n [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx == 0} {
        error "line: every abscissa is $x_mean, no slope"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$y_mean - $slope * $x_mean}] $slope]
}

# Loop stability
proc measure::phase_margin {data gain_name phase_name} {
    set where "phase_margin"
    set frequencies [scale_of $data]
    set gains [column $data $gain_name]
    set phases [column $data $phase_name]

    # unwrap, starting from the first point taken into (-180,180]
    set first [lindex $phases 0]
    set first [expr {$first - 360.0 * ceil(($first - 180.0) / 360.0)}]
    set unwrapped [list $first]
    set previous_raw [lindex $phases 0]
    foreach raw [lrange $phases 1 end] {
        set jump [expr {$raw - $previous_raw}]
        set jump [expr {$jump - 360.0 * round($jump / 360.0)}]
        lappend unwrapped [expr {[lindex $unwrapped end] + $jump}]
        set previous_raw $raw
    }

    set best_margin ""
    set best_frequency ""
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set g0 [lindex $gains $index-1]
        set g1 [lindex $gains $index]
        if {!($g0 >= 0 && $g1 < 0)} {
            continue
        }
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        if {$f0 <= 0} {
            error "$where: frequency $f0 at a 0 dB crossing is not positive, no log interpolation"
        }
        set fraction [expr {$g0 / ($g0 - $g1)}]
        set unity [expr {10.0 ** (log10($f0) + $fraction * (log10($f1) - log10($f0)))}]
        set p0 [lindex $unwrapped $index-1]
        set p1 [lindex $unwrapped $index]
        set margin [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
        if {$best_margin eq "" || $margin < $best_margin} {
            set best_margin $margin
            set best_frequency $unity
        }
    }
    if {$best_margin eq ""} {
        set low [tcl::mathfunc::min {*}$gains]
        set high [tcl::mathfunc::max {*}$gains]
        error "$where: $gain_name never crosses 0 dB going down (it spans $low to $high dB)"
    }
    return [list $best_margin $best_frequency]
}

# Transimpedance from the 10 uA step that a bench applies between two times
proc measure::transimpedance {data before after} {
    set rt [expr {([at $data v(out) $after] - [at $data v(out) $before]) / 10e-6}]
    if {$rt < 20e3} {
        error "transimpedance $rt Ohm from the 10 uA step is not plausible"
    }
    return $rt
}

# Current read at the input: out - vref at read_at through Rt from the 10 uA step that
# follows it at after; returns the signed reading in nA and Rt in Ohm
proc measure::read_current {data read_at after} {
    set read [expr {[at $data v(out) $read_at] - [at $data v(vref) $read_at]}]
    set rt [transimpedance $data $read_at $after]
    return [list [expr {$read / $rt * 1e9}] $rt]
}

# Worst of a set
proc measure::worst_min {values} {
    return [tcl::mathfunc::min {*}[numbers $values worst_min]]
}

proc measure::worst_max {values} {
    return [tcl::mathfunc::max {*}[numbers $values worst_max]]
}
