# Tests for scripts/antenna.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set script [file join $here .. scripts antenna.tcl]
source $script
set cases [file join $here cases antenna]

proc expect_error {what pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what gave \"$message\" instead of an error"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "$what failed with \"$message\", expected a message matching /$pattern/"
    }
}

proc violations {report {cell core}} {
    antenna::violations [file join $::cases $report] $cell
}

# exit status and output of the script on one report and log
proc verdict {report log {cell core}} {
    run_tclsh $::script --cell $cell --report [file join $::cases $report] --log [file join $::cases $log]
}

# Reports
case clean_report_counts_nothing {
    expect_equal "counts" [violations clean.lyrdb] {Ant.a 0 Ant.c 0 Ant.b_Metal1 0}
}
case violations_by_rule {
    expect_equal "counts" [violations violations.lyrdb] {Ant.a 2 Ant.c 1 Ant.b_Metal1 0}
}
case missing_report {
    expect_error "missing report" {no report} {violations none.lyrdb}
}
case empty_report {
    expect_error "empty report" {is empty} {violations empty.lyrdb}
}
case truncated_report {
    expect_error "report cut short" {not a whole report} {violations truncated.lyrdb}
}
case garbled_item_list {
    expect_error "stray text among the items" {cannot read the item list} {violations garbled.lyrdb}
}
case undeclared_rule {
    expect_error "item under an undeclared rule" {no rule that the report declares} {violations undeclared.lyrdb}
}
case report_of_another_cell {
    expect_error "report on bias read for core" {on cell "bias"} {violations other_cell.lyrdb}
}
case report_of_the_full_deck {
    expect_error "report of the full DRC deck" {not come from the antenna deck} {violations full_deck.lyrdb}
}

# Run log
case finished_run {
    antenna::finished [file join $cases finished.log]
}
case unfinished_run {
    expect_error "log without its last line" {did not finish} {antenna::finished [file join $cases unfinished.log]}
}
case missing_log {
    expect_error "missing log" {no log} {antenna::finished [file join $cases none.log]}
}

# The command
case command_passes_a_clean_run {
    lassign [verdict clean.lyrdb finished.log] status output
    expect_equal "exit status" $status 0
    expect_equal "output" $output "antenna: core clean under 3 rules"
}
case command_names_violations {
    lassign [verdict violations.lyrdb finished.log] status output
    expect_equal "exit status" $status 1
    expect_equal "first line" [lindex [split $output \n] 0] "antenna: core has 3 violations: Ant.a (2), Ant.c (1)"
}
case command_fails_an_unfinished_run {
    lassign [verdict clean.lyrdb unfinished.log] status output
    expect_equal "exit status" $status 2
    if {![string match "*did not finish*" $output]} {
        error "output is \"$output\""
    }
}
foreach report {none.lyrdb empty.lyrdb truncated.lyrdb garbled.lyrdb} {
    case command_fails_on_$report {
        lassign [verdict $report finished.log] status output
        expect_equal "exit status" $status 2
    }
}
case command_wants_every_option {
    lassign [run_tclsh $script --cell core --report [file join $cases clean.lyrdb]] status output
    expect_equal "exit status" $status 2
    if {![string match "*usage*" $output]} {
        error "output is \"$output\""
    }
}

finish
