# Reading what the scripts/*_table.tcl scripts write

# list-tables of an rst file, each a list of rows
proc rst_tables {file} {
    set lines [split [text_of $file] \n]
    set tables {}
    set table {}
    set row {}
    foreach line $lines {
        if {[string match ".. list-table::" $line]} {
            if {[llength $row] > 0} {
                lappend table $row
            }
            if {[llength $table] > 0} {
                lappend tables $table
            }
            set table {}
            set row {}
        } elseif {[regexp {^   \* -\s?(.*)$} $line -> cell]} {
            if {[llength $row] > 0} {
                lappend table $row
            }
            set row [list $cell]
        } elseif {[regexp {^     -\s?(.*)$} $line -> cell]} {
            lappend row $cell
        }
    }
    if {[llength $row] > 0} {
        lappend table $row
    }
    if {[llength $table] > 0} {
        lappend tables $table
    }
    return $tables
}

# A run that stopped with exit 2 for the pattern and wrote nothing
proc expect_failure {result pattern} {
    lassign $result status output out
    if {$status != 2} {
        error "exited with $status, not 2: $output"
    }
    if {![regexp -nocase -- $pattern $output]} {
        error "failed, but not for /$pattern/: $output"
    }
    if {[file exists $out]} {
        error "wrote $out all the same"
    }
}
