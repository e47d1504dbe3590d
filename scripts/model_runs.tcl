# Block runs for the real-number model, and the model itself in Icarus

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sim_records.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {RT VOS VREF TRACK INJ_0 INJ_5 INJ_10 DROOP TAU_READ TAU_WAKE OUT_SLEEP VREF_SLEEP}
    # track read, 10 us after the enable edge, s
    variable track_read 11.0e-6
    # wall time of each ngspice run, s
    variable seconds [dict create]
}

# Environment of a command bench
proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A deck from one of the project's, with the corner's models and the cells in front.
# Edits are "from to" pairs of the deck's own text, each of which must be there.
proc model::deck {template folder name parameters {edits {}}} {
    variable root
    set lines [split [records::read_text [file join $root $template]] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach {from to} $edits {
        if {[string first $from $body] < 0} {
            error "$template has no \"$from\" to edit"
        }
    }
    set body [string map $edits $body]

    set text "[lindex $lines 0]\n"
    append text ".include [setting SIGNOFF_HEADER]\n"
    append text ".include [setting SIGNOFF_NETLIST]\n"
    set extra [file join $folder stdcells.spice]
    if {[file exists $extra]} {
        append text ".include $extra\n"
    }
    foreach {key value} $parameters {
        append text ".param $key=$value\n"
    }
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        append text "$line\n"
    }

    set deck [file join $folder $name.sp]
    records::write_file $deck $text
    return $deck
}

# Kit cells that the fixtures use and the cells' netlist may lack
proc model::stdcells {folder cells} {
    set have [records::read_text [setting SIGNOFF_NETLIST]]
    set library [records::read_text [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]

    set text "* kit cells the fixtures need, copied at run time from the kit's netlist\n"
    foreach cell $cells {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $have]} {
            continue
        }
        if {![regexp -nocase "(\\.subckt\\s+$cell\\s.*?\\.ends\[^\\n\]*)" $library -> body]} {
            error "the kit has no $cell"
        }
        append text "$body\n"
    }
    records::write_file [file join $folder stdcells.spice] $text
}

# ngspice in batch in the deck's folder, one thread; any error voids the run
proc model::spice {deck} {
    variable seconds
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set old [pwd]
    cd [file dirname $deck]
    set start [clock milliseconds]
    try {
        set status [catch {exec ngspice -b [file tail $deck] << "" > $log 2>@1} message]
    } finally {
        cd $old
    }
    dict set seconds [file rootname [file tail $deck]] [expr {([clock milliseconds] - $start) / 1000.0}]
    if {[catch {records::read_text $log} text]} {
        error "ngspice wrote no log for $deck: $text"
    }
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {no such vector|simulation interrupted|Timestep too small} $line]} {
            error "ngspice on $deck: $line"
        }
    }
    return $text
}

# "name = value" lines of a log
proc model::printed {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name in the log"
    }
    return [measure::number $value $name]
}

# Transimpedance stage: sleep levels, wake, offset at zero signal, Rt and the read time constant
proc model::tia_figures {data} {
    set band 0.005
    set ln_band [expr {log(1.0 / $band)}]
    set figures [dict create]
    dict set figures OUT_SLEEP [measure::at $data v(out) 19.9e-6]
    dict set figures VREF_SLEEP [measure::at $data v(vref) 19.9e-6]
    dict set figures VREF [measure::at $data v(vref) 39.9e-6]
    set wake [measure::settle $data v(vref) 20e-6 39.9e-6 $band]
    dict set figures TAU_WAKE [expr {max($wake, 10e-9) / $ln_band}]
    dict set figures RT [measure::transimpedance $data 39.9e-6 49.9e-6]
    set read [measure::settle $data v(out) 40e-6 49.9e-6 $band]
    dict set figures TAU_READ [expr {max($read, 10e-9) / $ln_band}]
    dict set figures vos_tia [expr {[measure::at $data v(out) 39.9e-6] - [measure::at $data v(vref) 39.9e-6]}]
    return $figures
}

# Core fixture: i(vy) is I_track - I_B0 - dark in WAKE and the held error in HOLD
proc model::fixture_figures {data dark {droop_to ""}} {
    set figures [dict create]
    set wake [measure::average $data i(vy) 5.0e-6 5.9e-6]
    dict set figures TRACK [expr {-($wake + $dark)}]
    dict set figures INJ [measure::average $data i(vy) 9.5e-6 10.5e-6]
    if {$droop_to ne ""} {
        dict set figures DROOP [slope $data i(vy) 10e-6 $droop_to]
    }
    return $figures
}

# The fixture deck without SAMPLE and HOLD, stopping just after the track read
proc model::track_edits {} {
    variable track_read
    set stop [format %.4gu [expr {($track_read + 0.1e-6) * 1e6}]]
    return [list "* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD from 8 us for 102 us" "* WAKE from 1 us to the end" \
                "vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)" "vsample sample_in 0 0" \
                "vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})" "vhold hold_in 0 0" \
                "tran 10n 110u" "tran 10n $stop"]
}

# Core fixture left in WAKE at zero signal: I_B0 - I_track over the last microsecond before
# the track read
proc model::track_figures {data} {
    variable track_read
    return [dict create TRACK [expr {-[measure::average $data i(vy) [expr {$track_read - 1e-6}] $track_read]}]]
}

# Least-squares slope over a window
proc model::slope {data name t0 t1} {
    lassign [measure::interval $data $t0 $t1 "slope $name"] t0 t1
    lassign [measure::window [measure::scale_of $data] [measure::column $data $name] $t0 $t1] times values
    set n [llength $times]
    if {$n < 3} {
        error "slope $name: $n points between $t0 and $t1"
    }
    set st 0.0; set sv 0.0; set stt 0.0; set stv 0.0
    foreach t $times v $values {
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $v}]
    }
    set denominator [expr {$n * $stt - $st * $st}]
    if {$denominator <= 0} {
        error "slope $name: no spread in time"
    }
    return [expr {($n * $stv - $st * $sv) / $denominator}]
}

# One run of a deck whose wrdata file takes the run's name, and its waveforms
proc model::waves {template folder name output parameters {edits {}}} {
    lappend edits "wrdata $output" "wrdata $name.dat"
    spice [deck $template $folder $name $parameters $edits]
    return [measure::load [file join $folder $name.dat]]
}

# Every block run at this corner, into a dict of the model's parameters
proc model::parameters {folder {temperatures {}}} {
    stdcells $folder {sg13g2_buf_1}
    set parameters [dict create]

    # op-amp alone
    set log [spice [deck benches/offset.sp $folder block_offset {}]]
    dict set parameters VOS [expr {[printed $log offset_signed_mv] * 1e-3}]

    # transimpedance stage
    set tia [tia_figures [waves benches/model/tia_step.sp $folder block_tia tia_step.dat {}]]
    foreach name {RT VREF TAU_READ TAU_WAKE OUT_SLEEP VREF_SLEEP vos_tia} {
        dict set parameters $name [dict get $tia $name]
    }

    # core with the summing node held: injection at 0, 5 and 10 uA, droop over 100 us
    foreach dark {0 5 10} {
        if {$dark == 10} {
            set edits {}
            set droop_to 108e-6
        } else {
            set edits {"tran 10n 110u" "tran 10n 12u"}
            set droop_to ""
        }
        set data [waves benches/model/fixture.sp $folder block_fixture_$dark fixture.dat [list dark ${dark}u] $edits]
        set figures [fixture_figures $data [expr {$dark * 1e-6}] $droop_to]
        dict set parameters INJ_$dark [dict get $figures INJ]
        dict set parameters track_$dark [dict get $figures TRACK]
        if {$dark == 10} {
            dict set parameters DROOP [dict get $figures DROOP]
        }
    }

    # core left in WAKE at zero signal until the track read
    set data [waves benches/model/fixture.sp $folder block_track fixture.dat {dark 0u} [track_edits]]
    dict set parameters TRACK [dict get [track_figures $data] TRACK]

    # droop at the ends of the temperature range
    foreach temperature $temperatures {
        set name block_droop_[string map {- m} $temperature]
        set edits [list "tran 10n" "option temp=$temperature\ntran 10n"]
        set data [waves benches/model/fixture.sp $folder $name fixture.dat {dark 10u} $edits]
        dict set parameters droop_at_$temperature [dict get [fixture_figures $data 10e-6 108e-6] DROOP]
    }
    return $parameters
}

# Droop rate at a temperature: the corner's own, or one of the runs at the range's ends
proc model::droop_at {parameters corner_temperature temperature} {
    if {$temperature == $corner_temperature} {
        set key DROOP
    } else {
        set key droop_at_$temperature
    }
    if {![dict exists $parameters $key]} {
        error "no droop at $temperature C"
    }
    return [measure::number [dict get $parameters $key] "droop at $temperature C"]
}

# The parameters as SystemVerilog for the model's testbenches, with any extra names after
# the model's own
proc model::svh {parameters file {extra {}}} {
    variable names
    set text "// Parameters of afe_model from block runs, written by scripts/model_runs.tcl\n"
    foreach name [list {*}$names {*}$extra] {
        if {![dict exists $parameters $name]} {
            error "no parameter $name"
        }
        set value [measure::number [dict get $parameters $name] $name]
        append text [format "localparam real %s = %.6e;\n" $name $value]
    }
    records::write_file $file $text
}

# Icarus: compile the sources with the folder's parameters into NAME.vvp, run it, keep
# what it printed in NAME.log and return that
proc model::icarus {folder name top sources {defines {}}} {
    set image [file join $folder $name.vvp]
    set command [list iverilog -g2012 -o $image -s $top -I $folder]
    foreach define $defines {
        lappend command -D$define
    }
    if {[catch {exec {*}$command {*}$sources 2>@1} message]} {
        error "iverilog failed for $name: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "vvp failed for $name: $text"
    }
    records::write_file [file join $folder $name.log] $text
    if {[regexp -line {^(ERROR|FATAL).*$} $text line]} {
        error "$name: $line"
    }
    return $text
}
