# PNG of the read settling at tt, slow and fast, from the settle runs of a signoff output folder
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plots.tcl]

namespace eval settle_plot {
    variable corners {tt slow fast}
    # the settle bench's HOLD edge and its final time
    variable edge 8e-6
    variable final 14e-6
}

# out as a fraction of its step, against time from the HOLD edge in us
proc settle_plot::normalised {file} {
    variable edge
    variable final
    set data [measure::load $file]
    set start [measure::at $data v(out) $edge]
    set step [expr {[measure::at $data v(out) $final] - $start}]
    if {abs($step) < 0.1} {
        error "$file: a step of [format %.3g $step] V is not the 20 uA read step"
    }
    set rows {}
    foreach time [measure::scale_of $data] out [measure::column $data v(out)] {
        if {$time >= $edge - 0.5e-6} {
            lappend rows [list [expr {($time - $edge) * 1e6}] [expr {($out - $start) / $step}]]
        }
    }
    return $rows
}

proc settle_plot::main {output png} {
    variable corners
    set blocks ""
    set curves {}
    set zoomed {}
    foreach corner $corners {
        append blocks [plots::block $corner [normalised [file join $output spec settle $corner settle.dat]]]
        lappend curves "\$$corner using 1:2 with lines title \"$corner\""
    }
    set script [string map [list @PNG@ $png @CURVES@ [join $curves ", "]] {
set terminal pngcairo size 720,520 font "sans,9" noenhanced
set output "@PNG@"
set multiplot layout 2,1
set grid
set xrange [-0.5:6]
set ylabel "out, fraction of the step"
set key bottom right
set title "read settling after the HOLD edge, 10 uA dark and a 20 uA step"
plot @CURVES@
set title "the same, near the final value, with the 0.5% band"
set xlabel "time from the HOLD edge (us)"
set yrange [0.98:1.02]
plot @CURVES@, 0.995 with lines dashtype 2 lc rgb "gray40" title "band", 1.005 with lines dashtype 2 lc rgb "gray40" notitle
unset multiplot
}]
    plots::draw "$blocks$script" $png
}

plots::run "tclsh scripts/plot_settle.tcl SIGNOFF_OUTPUT out.png" 2 settle_plot::main
