# Checks of the datasheet plot scripts on made-up run folders

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
scratch_folder plots_test

# wrdata columns under a header, one row a time point
proc data_file {file names rows} {
    set text "[join $names { }]\n"
    foreach row $rows {
        append text "[join [lmap value $row {format %.6e $value}] { }]\n"
    }
    write $file $text
}

# A settle run: out steps by 1 V at the HOLD edge (8 us) with the given time constant
proc settle_run {folder corner tau {step 1.0}} {
    set rows {}
    for {set index 0} {$index <= 700} {incr index} {
        set time [expr {$index * 20e-9}]
        set out [expr {$time <= 8e-6 ? 1.5 : 1.5 + $step * (1 - exp(-($time - 8e-6) / $tau))}]
        lappend rows [list $time $out 1.5]
    }
    data_file [file join $folder spec settle $corner settle.dat] {time v(out) v(vref)} $rows
}

# A frame: en 2 to 4 us, pwr_on from 2 us, sample 7.5 to 9.5 us, hold 7.5 to
# 23.5 us, valid 19.5 to 23.5 us, all at a 1.2 V vddd that rises in 0.2 us
proc frame_file {file {valid_high 1}} {
    set rows {}
    for {set index 0} {$index <= 380} {incr index} {
        set time [expr {$index * 0.1e-6}]
        set us [expr {$time * 1e6}]
        set vddd [expr {$us < 0.2 ? 6.0 * $time * 1e6 * 0.2 : 1.2}]
        set level [list [expr {$us > 2 && $us < 4}] [expr {$us > 2 && $us < 23.5}] \
            [expr {$us > 7.5 && $us < 9.5}] [expr {$us > 7.5 && $us < 23.5}] [expr {$valid_high && $us > 19.5 && $us < 23.5}]]
        lappend rows [list $time $vddd {*}[lmap bit $level {expr {$bit * $vddd}}]]
    }
    data_file $file {time v(vddd) v(en_in) v(xtop.pwr_on) v(xtop.sample) v(xtop.hold) v(valid)} $rows
}

proc pedestal_runs {folder} {
    foreach corner {tt slow fast} rt {49.4 54.0 45.0} {
        foreach sample {1 2 3} {
            write [file join $folder spec pedestal ${corner}_sample_$sample post.log] "pedestal_na = 20\nrt_kohm = [expr {$rt + 0.1 * $sample}]\n"
        }
    }
}

proc sweep_runs {folder} {
    foreach corner {tt slow fast} {
        foreach dark {0.0 2.0 4.0} {
            set run [file join $folder spec pedestal_dark ${corner}_dark_$dark]
            write [file join $run run.sp] "* run at tt, 3.3 V, 27 C\n.param vddd=1.2\n"
            write [file join $run post.log] "pedestal_na = [expr {12 + $dark}]\npedestal_signed_na = [expr {-12 - $dark}]\nrt_kohm = 49.5\n"
        }
    }
}

# Exit status 0 and a PNG under 60 kB
proc expect_png {script args} {
    set png [lindex $args end]
    file delete $png
    lassign [run_tclsh $script {*}$args] status output
    expect_equal "$script status ($output)" $status 0
    if {![file isfile $png] || [file size $png] == 0 || [file size $png] > 60000} {
        error "$script wrote no PNG under 60 kB"
    }
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    expect_equal "$png signature" $magic "\x89PNG"
}

# Exit status 2 for the pattern and no PNG
proc expect_no_png {pattern script args} {
    set png [lindex $args end]
    file delete $png
    lassign [run_tclsh $script {*}$args] status output
    expect_equal "$script status" $status 2
    if {![regexp -- $pattern $output]} {
        error "failed, but not for /$pattern/: $output"
    }
    if {[file exists $png]} {
        error "$script wrote $png all the same"
    }
}

set png [file join $scratch plot.png]

case settle_plot {
    set folder [file join $scratch settle]
    foreach corner {tt slow fast} tau {0.2e-6 0.25e-6 0.15e-6} {
        settle_run $folder $corner $tau
    }
    expect_png scripts/plot_settle.tcl $folder $png
}

case settle_plot_missing_corner {
    set folder [file join $scratch settle_short]
    settle_run $folder tt 0.2e-6
    settle_run $folder slow 0.2e-6
    expect_no_png {no such file} scripts/plot_settle.tcl $folder $png
}

case settle_plot_no_step {
    set folder [file join $scratch settle_flat]
    foreach corner {tt slow fast} {
        settle_run $folder $corner 0.2e-6 [expr {$corner eq "slow" ? 0.0 : 1.0}]
    }
    expect_no_png {not the 20 uA read step} scripts/plot_settle.tcl $folder $png
}

case timing_plot {
    set file [file join $scratch frame.dat]
    frame_file $file
    expect_png scripts/plot_timing.tcl $file $png
}

case timing_plot_no_read {
    set file [file join $scratch frame_no_read.dat]
    frame_file $file 0
    expect_no_png {does not hold one whole frame} scripts/plot_timing.tcl $file $png
}

case timing_plot_missing_column {
    set file [file join $scratch frame_no_hold.dat]
    data_file $file {time v(vddd) v(en_in)} {{0 1.2 0} {1e-6 1.2 1.2}}
    expect_no_png {no vector "v\(xtop.pwr_on\)"} scripts/plot_timing.tcl $file $png
}

case transimpedance_plot {
    set folder [file join $scratch rt]
    pedestal_runs $folder
    expect_png scripts/plot_transimpedance.tcl $folder $png
}

case transimpedance_plot_failed_sample {
    set folder [file join $scratch rt_failed]
    pedestal_runs $folder
    write [file join $folder spec pedestal slow_sample_2 post.log] "error \"no step\"\n"
    expect_no_png {slow_sample_2 gave no rt_kohm} scripts/plot_transimpedance.tcl $folder $png
}

case sweep_plot {
    set folder [file join $scratch sweep]
    sweep_runs $folder
    expect_png scripts/plot_pedestal_sweep.tcl $folder $png
}

case sweep_plot_missing_corner {
    set folder [file join $scratch sweep_short]
    sweep_runs $folder
    file delete -force {*}[glob [file join $folder spec pedestal_dark fast_dark_*]]
    expect_no_png {fewer than two dark currents at fast} scripts/plot_pedestal_sweep.tcl $folder $png
}

finish
