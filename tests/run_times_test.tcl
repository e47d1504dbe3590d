# Checks of scripts/run_times.tcl on made-up run folders

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
set top [scratch_folder run_times_test]

proc run {folder start end seconds} {
    write [file join $folder $start] "deck\n"
    write [file join $folder $end] "log\n"
    file mtime [file join $folder $start] 1000000
    file mtime [file join $folder $end] [expr {1000000 + $seconds}]
}

run [file join $top spec pedestal tt_sample_1] run.sp run.log 12
run [file join $top spec model slow] command.log.cmd command.log 145
run [file join $top faults rf_half_length run spec model tt] command.log.cmd command.log 130
write [file join $top spec noise tt notes.txt] "no run here\n"

case decks_and_commands {
    lassign [run_tclsh scripts/run_times.tcl $top] status output
    expect_equal status $status 0
    set lines [split [string trim $output] \n]
    expect_equal first [regexp -inline -all {\S+} [lindex $lines 0]] {145 s spec/model/slow}
    expect_equal second [regexp -inline -all {\S+} [lindex $lines 1]] {130 s faults/rf_half_length/run/spec/model/tt}
    expect_equal third [regexp -inline -all {\S+} [lindex $lines 2]] {12 s spec/pedestal/tt_sample_1}
    expect_equal total [regexp -inline -all {\S+} [lindex $lines 3]] {287 s in 3 runs}
}

case empty_folder {
    set empty [file join $top empty]
    file mkdir $empty
    lassign [run_tclsh scripts/run_times.tcl $empty] status output
    expect_equal status $status 1
}

case missing_folder {
    lassign [run_tclsh scripts/run_times.tcl [file join $top nowhere]] status output
    expect_equal status $status 1
}

finish
