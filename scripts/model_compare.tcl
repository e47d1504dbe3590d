# Model against transistors on the frames of benches/model/frames.sp and on the two modes

source [file join [file dirname [info script]] measure.tcl]

namespace eval compare {
    # read instants of the deck, s
    variable reads {
        read_pedestal  21.9e-6
        read_signal    37.9e-6
        read_dark_step 53.9e-6
        read_long_hold 109.9e-6
        read_step      117.9e-6
    }
    # what a null model predicts above vref: zero pedestal, nominal Rt
    variable null {
        read_pedestal  0.0
        read_signal    0.5
        read_dark_step 0.0
        read_long_hold 0.0
    }
    # 63-cycle hold read at the end of the hold, s
    variable hold63_read 39.5e-6
}

# "name = value" lines that the model's testbench printed, each exactly once
proc compare::printed_values {text names} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -line "^$name = (\\S+)\\s*$" $text -> value]
        if {$found != 1} {
            error "the model printed $name $found times"
        }
        dict set values $name [measure::number $value "model $name"]
    }
    return $values
}

proc compare::model_reads {text} {
    variable reads
    return [printed_values $text [dict keys $reads]]
}

proc compare::frames {printed data parameters} {
    variable reads
    variable null
    set model [model_reads $printed]
    set rt_model [measure::number [dict get $parameters RT] RT]

    set transistor [dict create]
    foreach {name t} $reads {
        dict set transistor $name [expr {[measure::at $data v(out) $t] - [measure::at $data v(vref) $t]}]
    }
    set rt [expr {([dict get $transistor read_step] - [dict get $transistor read_long_hold]) / 10e-6}]
    if {$rt < 20e3 || $rt > 100e3} {
        error "transistor transimpedance [expr {$rt / 1e3}] kOhm from the last step is not plausible"
    }

    set result [dict create]
    set pedestal_model [expr {[dict get $model read_pedestal] / $rt_model * 1e9}]
    set pedestal_transistor [expr {[dict get $transistor read_pedestal] / $rt * 1e9}]
    dict set result pedestal_model_na $pedestal_model
    dict set result pedestal_transistor_na $pedestal_transistor
    dict set result agree_na [expr {abs($pedestal_model - $pedestal_transistor)}]
    dict set result null_miss_na [expr {abs($pedestal_transistor)}]
    dict set result rt_transistor_kohm [expr {$rt / 1e3}]

    # cases no parameter was fitted to, compared at out and referred to the input
    foreach {case name} {read read_signal dark_step read_dark_step long_hold read_long_hold} {
        set difference [expr {[dict get $model $name] - [dict get $transistor $name]}]
        dict set result ${case}_agree_na [expr {abs($difference) / $rt * 1e9}]
        dict set result ${case}_null_miss_na [expr {abs([dict get $null $name] - [dict get $transistor $name]) / $rt * 1e9}]
        dict set result ${case}_transistor_ua [expr {[dict get $transistor $name] / $rt * 1e6}]
    }
    return $result
}

# The parameters in the units the tables read, and the droop at each temperature
proc compare::parameter_lines {parameters corner_temperature} {
    set lines {}
    foreach {name key scale} {
        rt_kohm RT 1e-3  vos_mv VOS 1e3  vos_tia_mv vos_tia 1e3  vref_v VREF 1
        track_na TRACK 1e9  inj_0_na INJ_0 1e9  inj_5_na INJ_5 1e9  inj_10_na INJ_10 1e9
        tau_read_us TAU_READ 1e6  tau_wake_us TAU_WAKE 1e6  out_sleep_v OUT_SLEEP 1  vref_sleep_v VREF_SLEEP 1
    } {
        lappend lines $name [expr {[measure::number [dict get $parameters $key] $key] * $scale}]
    }

    # droop over 100 us of hold
    set droops [dict create $corner_temperature [dict get $parameters DROOP]]
    dict for {key value} $parameters {
        if {[regexp {^droop_at_(-?[0-9.]+)$} $key -> temperature]} {
            dict set droops $temperature $value
        }
    }
    set values {}
    foreach temperature [lsort -real [dict keys $droops]] {
        set droop [expr {[dict get $droops $temperature] * 100e-6 * 1e9}]
        lappend lines droop_na_at_[string map {- m .0 ""} $temperature]c $droop
        lappend values $droop
    }
    lappend lines droop_na [expr {[dict get $parameters DROOP] * 100e-6 * 1e9}]
    if {[llength $values] > 1} {
        lappend lines droop_spread_na [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    return $lines
}

# Track and the 63-cycle hold, each read once on its own transistor run. Both differences are
# referred to the input through the model's Rt, since neither run has a step of its own.
proc compare::modes {printed track hold63 parameters track_read} {
    variable hold63_read
    set rt [measure::number [dict get $parameters RT] RT]
    if {$rt <= 0} {
        error "model transimpedance $rt is not positive"
    }
    set model [printed_values $printed {read_track read_hold63}]

    set result [dict create]
    foreach {case data t null scale unit} [list \
        track $track $track_read 0.5 1e6 ua \
        hold63 $hold63 $hold63_read 0.0 1e9 na] {
        set transistor [expr {[measure::at $data v(out) $t] - [measure::at $data v(vref) $t]}]
        set predicted [dict get $model read_$case]
        dict set result ${case}_model_$unit [expr {$predicted / $rt * $scale}]
        dict set result ${case}_transistor_$unit [expr {$transistor / $rt * $scale}]
        dict set result ${case}_agree_na [expr {abs($predicted - $transistor) / $rt * 1e9}]
        dict set result ${case}_null_miss_na [expr {abs($null - $transistor) / $rt * 1e9}]
    }
    return $result
}
