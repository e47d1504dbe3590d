# PNG timing diagram of one frame: en and the sequencer outputs as logic levels, from the frame bench's frame.dat
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plots.tcl]

namespace eval timing_plot {
    # trace, its column in frame.dat, from the top
    variable traces {
        en v(en_in)
        pwr_on v(xtop.pwr_on)
        sample v(xtop.sample)
        hold v(xtop.hold)
        valid v(valid)
    }
}

# Logic level of every column at every time point, against half of vddd
# there. While vddd rises the outputs are not yet driven, so they count as low.
proc timing_plot::levels {data} {
    variable traces
    set vddd [measure::column $data v(vddd)]
    set full [tcl::mathfunc::max {*}$vddd]
    set half [lmap value $vddd {expr {$value > 0.9 * $full ? 0.5 * $value : Inf}}]
    set levels [dict create]
    dict for {name column} $traces {
        dict set levels $name [lmap value [measure::column $data $column] threshold $half {expr {$value > $threshold}}]
    }
    return $levels
}

# Times in us at which a trace changes, with its level after each change
proc timing_plot::edges {times values} {
    set edges {}
    set previous ""
    foreach time $times value $values {
        if {$value ne $previous} {
            lappend edges [list [expr {$time * 1e6}] $value]
            set previous $value
        }
    }
    return $edges
}

proc timing_plot::main {file png} {
    variable traces
    set data [measure::load $file]
    set times [measure::scale_of $data]
    set end [expr {[lindex $times end] * 1e6}]
    set levels [timing_plot::levels $data]

    # the frame's states from the outputs' edges
    set edges_of [dict create]
    dict for {name column} $traces {
        dict set edges_of $name [edges $times [dict get $levels $name]]
    }
    proc rise {edges count} {
        set seen 0
        foreach edge [lrange $edges 1 end] {
            if {[lindex $edge 1] == 1 && [incr seen] == $count} {
                return [lindex $edge 0]
            }
        }
        error "no rising edge $count"
    }
    proc fall {edges count} {
        set seen 0
        foreach edge [lrange $edges 1 end] {
            if {[lindex $edge 1] == 0 && [incr seen] == $count} {
                return [lindex $edge 0]
            }
        }
        error "no falling edge $count"
    }
    if {[catch {
        set wake [rise [dict get $edges_of pwr_on] 1]
        set sample [rise [dict get $edges_of sample] 1]
        set hold [fall [dict get $edges_of sample] 1]
        set read [rise [dict get $edges_of valid] 1]
        set sleep [fall [dict get $edges_of valid] 1]
    } message]} {
        error "$file does not hold one whole frame: $message"
    }
    if {!(0 < $wake && $wake < $sample && $sample < $hold && $hold < $read && $read < $sleep)} {
        error "$file: states out of order (wake $wake, sample $sample, hold $hold, read $read, sleep $sleep us)"
    }

    set blocks ""
    set curves {}
    set offset [expr {2 * ([dict size $traces] - 1)}]
    set tics {}
    dict for {name column} $traces {
        set rows {}
        foreach edge [dict get $edges_of $name] {
            lappend rows [list [lindex $edge 0] [expr {$offset + 1.2 * [lindex $edge 1]}]]
        }
        lappend rows [list $end [lindex $rows end 1]]
        append blocks [plots::block $name $rows]
        lappend curves "\$$name using 1:2 with steps lw 2 lc rgb \"navy\" notitle"
        lappend tics "\"$name\" [expr {$offset + 0.6}]"
        incr offset -2
    }
    set top [expr {2 * [dict size $traces]}]
    set labels ""
    set bounds [list 0 $wake $sample $hold $read $sleep $end]
    foreach state {SLEEP WAKE SAMPLE HOLD READ SLEEP} from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        append labels "set label \"$state\" at [expr {0.5 * ($from + $to)}],[expr {$top + 0.3}] center\n"
    }
    foreach time [lrange $bounds 1 end-1] {
        append labels "set arrow from $time,-0.5 to $time,[expr {$top - 0.2}] nohead dashtype 2 lc rgb \"gray50\"\n"
    }
    set script [string map [list @PNG@ $png @END@ $end @TOP@ [expr {$top + 0.8}] @TICS@ [join $tics ", "] \
        @LABELS@ $labels @CURVES@ [join $curves ", "]] {
set terminal pngcairo size 760,360 font "sans,9" noenhanced
set output "@PNG@"
set xrange [0:@END@]
set yrange [-0.5:@TOP@]
set ytics (@TICS@)
set xlabel "time (us)"
set grid xtics
set title "one frame: the enable and the sequencer's outputs"
@LABELS@
plot @CURVES@
}]
    plots::draw "$blocks$script" $png
}

plots::run "tclsh scripts/plot_timing.tcl frame.dat out.png" 2 timing_plot::main
