# Checks of scripts/pedestal_sweep_table.tcl on made-up pedestal_dark runs

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here table_harness.tcl]
scratch_folder pedestal_sweep_table_test

set conditions {tt {tt 3.3 27 1.2} slow {ss 3.0 -20 1.08}}

# A signoff output folder with one run a dark current at each corner, named as
# signoff names them (tt_dark_4.0); a value "fail" leaves a run with no figures
proc sweep_runs {name pedestals} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    dict for {corner values} $pedestals {
        lassign [dict get $::conditions $corner] process vdd temp vddd
        foreach {dark value} $values {
            set run [file join $folder spec pedestal_dark ${corner}_dark_$dark]
            write [file join $run run.sp] "* run at $process, $vdd V, $temp C\n.param vdd=$vdd\n.param vddd=$vddd\n"
            if {$value eq "fail"} {
                write [file join $run post.log] "error \"transimpedance 12 Ohm from the 10 uA step is not plausible\"\n"
                continue
            }
            write [file join $run post.log] "pedestal_na = [expr {abs($value)}]\npedestal_signed_na = $value\nrt_kohm = [expr {$corner eq "tt" ? 49.5 : 54.1}]\n"
        }
    }
    write [file join $folder netlists core.spice] "* core, extracted by Magic\n"
    write [file join $folder netlists opamp.schematic.spice] "* opamp\n"
    return $folder
}

proc run_table {folder args} {
    set out [file join $::scratch pedestal_sweep.rst]
    file delete $out
    lassign [run_tclsh scripts/pedestal_sweep_table.tcl --runs $folder --corners "tt slow" --darks "0 5 10" \
        --date 2026-12-23 --revision abc1234 --command "make pedestal-sweep" --out $out {*}$args] status output
    return [list $status $output $out]
}

# The worst magnitude first at tt, last at slow
set known {tt {0.0 -31.5 5.0 -12.0 10.0 4.0} slow {0.0 2.5 5.0 -8.0 10.0 -40.25}}

case known_table {
    lassign [run_table [sweep_runs known $known]] status output out
    expect_equal status $status 0
    set tables [rst_tables $out]
    expect_equal header [lindex $tables 0 0] {{Dark current (uA)} {tt (nA)} {slow (nA)}}
    expect_equal rows [lrange [lindex $tables 0] 1 end] {{0 -31.5 2.5} {5 -12.0 -8.0} {10 4.0 -40.2}}
    expect_equal transimpedance [lrange [lindex $tables 1] 1 end] {{tt 49.50 49.50} {slow 54.10 54.10}}
    expect_equal run [lindex $tables 2 1] {2026-12-23 abc1234 {``make pedestal-sweep``}}
    set text [text_of $out]
    if {![string match "*The largest magnitude is 40.2 nA, at slow with 10 uA of dark current.*" $text]} {
        error "worst magnitude not stated"
    }
    if {![string match "*The runs take core from the extraction of its layout*" $text]} {
        error "extracted core not named"
    }
}

case worst_first {
    lassign [run_table [sweep_runs first [dict replace $known slow {0.0 2.5 5.0 -8.0 10.0 -20.0}]]] status output out
    expect_equal status $status 0
    if {![string match "*The largest magnitude is 31.5 nA, at tt with 0 uA of dark current.*" [text_of $out]]} {
        error "worst magnitude at the first dark current not found"
    }
}

case failed_run_recorded {
    lassign [run_table [sweep_runs failed [dict replace $known tt {0.0 -31.5 5.0 fail 10.0 4.0}]]] status output out
    expect_equal status $status 1
    expect_equal row [lindex [rst_tables $out] 0 2] {5 {no figures} -8.0}
}

case missing_run {
    set folder [sweep_runs missing $known]
    file delete -force [file join $folder spec pedestal_dark slow_dark_5.0]
    expect_failure [run_table $folder] {no run of slow at 5 uA dark}
}

case missing_figure {
    set folder [sweep_runs no_rt $known]
    write [file join $folder spec pedestal_dark tt_dark_10.0 post.log] "pedestal_na = 4.0\npedestal_signed_na = 4.0\n"
    expect_failure [run_table $folder] {no rt_kohm}
}

case garbled_figure {
    set folder [sweep_runs garbled $known]
    write [file join $folder spec pedestal_dark tt_dark_0.0 post.log] "pedestal_na = 31.5\npedestal_signed_na = -3l.5\nrt_kohm = 49.5\n"
    expect_failure [run_table $folder] {"-3l.5" is not a number}
}

case conditions_differ {
    set folder [sweep_runs conditions $known]
    write [file join $folder spec pedestal_dark slow_dark_10.0 run.sp] "* run at ss, 3.0 V, 85 C\n.param vddd=1.08\n"
    expect_failure [run_table $folder] {other runs at slow}
}

case empty_command {
    expect_failure [run_table [sweep_runs empty $known] --command " "] {--command is empty}
}

finish
