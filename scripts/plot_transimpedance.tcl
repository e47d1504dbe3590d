# PNG of the transimpedance of every pedestal sample at tt, slow and fast, from a signoff output folder
source [file join [file dirname [info script]] sim_records.tcl]
source [file join [file dirname [info script]] plots.tcl]

proc transimpedance_plot {output png} {
    set rows {}
    set index 0
    foreach corner {tt slow fast} {
        set folders [glob -nocomplain -directory [file join $output spec pedestal] -type d ${corner}_sample_* $corner]
        if {[llength $folders] == 0} {
            error "no pedestal runs at $corner under [file join $output spec pedestal]"
        }
        foreach folder $folders {
            set figures [records::figures $folder]
            if {$figures eq "" || ![dict exists $figures rt_kohm]} {
                error "$folder gave no rt_kohm"
            }
            lappend rows [list $index [dict get $figures rt_kohm]]
        }
        incr index
    }
    set script [string map [list @PNG@ $png] {
set terminal pngcairo size 560,380 font "sans,9" noenhanced
set output "@PNG@"
set grid ytics
set xrange [-0.5:2.5]
set xtics ("tt" 0, "slow" 1, "fast" 2)
set ylabel "transimpedance (kOhm)"
set title "transimpedance of each mismatch sample, from the pedestal bench's 10 uA step"
set key top right
set offsets 0, 0, 1, 1
plot $rt using 1:2 with points pt 6 ps 1.2 title "samples", 50 with lines dashtype 2 lc rgb "gray40" title "nominal 50 kOhm"
}]
    plots::draw "[plots::block rt $rows]$script" $png
}

plots::run "tclsh scripts/plot_transimpedance.tcl SIGNOFF_OUTPUT out.png" 2 transimpedance_plot
