# PNG of the signed pedestal against dark current at tt, slow and fast, from the pedestal_dark runs
source [file join [file dirname [info script]] pedestal_sweep_table.tcl]
source [file join [file dirname [info script]] plots.tcl]

proc sweep_plot {output png} {
    set corners {tt slow fast}
    set blocks ""
    set curves {}
    foreach corner $corners {
        set darks [lsort -real [dict keys [sweep::corner_runs $output $corner]]]
        if {[llength $darks] < 2} {
            error "fewer than two dark currents at $corner under $output"
        }
        set rows {}
        dict for {dark entry} [dict get [sweep::results $output [list $corner] $darks] $corner] {
            if {$entry eq ""} {
                error "the run at $corner with $dark uA dark gave no figures"
            }
            lappend rows [list $dark [lindex $entry 0]]
        }
        append blocks [plots::block $corner $rows]
        lappend curves "\$$corner using 1:2 with linespoints pt 7 title \"$corner\""
    }
    set script [string map [list @PNG@ $png @CURVES@ [join $curves ", "]] {
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "@PNG@"
set grid
set xlabel "dark current sampled (uA)"
set ylabel "signed pedestal, input-referred (nA)"
set title "pedestal after a 10 us hold, zero signal, nominal devices"
set key outside right
set xrange [-0.5:10.5]
plot @CURVES@
}]
    plots::draw "$blocks$script" $png
}

plots::run "tclsh scripts/plot_pedestal_sweep.tcl SIGNOFF_OUTPUT out.png" 2 sweep_plot
