# Reading the run folders that signoff sim leaves, for the recorded tables
package require csv

namespace eval records {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
}

proc records::read_text {file} {
    if {![file isfile $file]} {
        error "no such file: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc records::number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$where: \"$text\" is not a number"
    }
    set value [scan $text %g]
    if {!($value > -Inf && $value < Inf)} {
        error "$where: non-finite value \"$text\""
    }
    return $value
}

# Figures that a run's post script printed, in order, as a dict. A run
# whose post never ran or stopped with a message gave no figures: "".
proc records::figures {folder} {
    set file [file join $folder post.log]
    if {![file isfile $file]} {
        return ""
    }
    set figures [dict create]
    set line_number 0
    foreach line [split [read_text $file] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            return ""
        }
        dict set figures $name [number [string trim $value] "$file:$line_number"]
    }
    return $figures
}

# signoff's spec/table.md as a dict from each row's words to its columns
proc records::table {file} {
    variable table_header
    set lines [split [string trim [read_text $file]] \n]
    if {[string trim [lindex $lines 0]] ne $table_header} {
        error "$file: first line is not the row table's header"
    }
    set rows [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set line [string trim $line]
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$file:$line_number: not a table line"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$file:$line_number: [llength $cells] columns, the header has 8"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set rows $about [dict create limit $limit worst $worst unit $unit where $where status $status]
    }
    return $rows
}

# signoff's spec/values.csv, a list a line: row, where, value, unit,
# netlist and the file:line for messages. Values stay text, so a caller
# makes numbers only of the lines it keeps.
proc records::values_csv {file} {
    set lines [split [string trim [read_text $file]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file: unexpected header \"[lindex $lines 0]\""
    }
    set entries {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        # a where such as "tt, sigma of 10 samples" comes quoted
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$file:$line_number: [llength $fields] fields, the header has 5"
        }
        lappend entries [list {*}$fields $file:$line_number]
    }
    return $entries
}

# Process, supplies, temperature and passives from a run's deck
proc records::conditions {run_sp} {
    set text [read_text $run_sp]
    if {![regexp -line {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(.*)$} $text -> process vdd temp rest]} {
        error "$run_sp: no \"* run at\" line"
    }
    set passives typical
    if {[regexp {^, res (\w+), cap (\w+), hbt (\w+)$} [string trim $rest] -> res cap hbt]} {
        set passives [expr {$res eq $cap && $cap eq $hbt ? $res : "res $res, cap $cap, hbt $hbt"}]
    } elseif {[string trim $rest] ne ""} {
        error "$run_sp: unexpected \"$rest\" on the \"* run at\" line"
    }
    if {![regexp -line {^\.param vddd=([0-9.]+)\s*$} $text -> vddd]} {
        error "$run_sp: no vddd parameter"
    }
    return [dict create process $process vdd $vdd temp $temp passives $passives vddd $vddd]
}

# TOML reader

# Positions of the characters of a line that stand outside strings, and whether a string is
# still open at its end
proc records::unquoted {text} {
    set positions {}
    set quoted 0
    set escaped 0
    set index -1
    foreach char [split $text ""] {
        incr index
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted} {
            lappend positions $index
        }
    }
    return [list $positions $quoted]
}

# Line without its comment; a # inside a string stays
proc records::strip_comment {line} {
    foreach index [lindex [unquoted $line] 0] {
        if {[string index $line $index] eq "#"} {
            return [string trim [string range $line 0 [expr {$index - 1}]]]
        }
    }
    return [string trim $line]
}

proc records::scalar {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {$text in {true false}} {
        return $text
    }
    return [number $text $where]
}

# Pieces of a one-line array or inline table, split at the commas that stand outside strings
# and brackets
proc records::split_items {text where} {
    lassign [unquoted $text] positions open
    set items {}
    set start 0
    set depth 0
    foreach index $positions {
        switch -- [string index $text $index] {
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
            "," {
                if {$depth == 0} {
                    lappend items [string trim [string range $text $start [expr {$index - 1}]]]
                    set start [expr {$index + 1}]
                }
            }
        }
    }
    if {$open || $depth != 0} {
        error "$where: unbalanced quotes or brackets in \"$text\""
    }
    set last [string trim [string range $text $start end]]
    if {$last ne ""} {
        lappend items $last
    }
    return $items
}

# Strings, numbers, booleans, one-line arrays of those and one-line inline tables whose values
# are any of these, which is all the limits files and configurations hold
proc records::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_items $inner $where] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach pair [split_items $inner $where] {
            if {![regexp {^([\w.]+)\s*=\s*(.+)$} $pair -> key value]} {
                error "$where: cannot read \"$pair\" in an inline table"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    return [scalar $text $where]
}

# [[spec]] rows of a configuration and of what it includes, in order, each a
# dict of its keys (name, figure, limits, about and the rest)
proc records::spec_rows {config} {
    set rows {}
    set table ""
    set current ""
    set line_number 0
    foreach line [split [read_text $config] \n] {
        incr line_number
        set where "$config:$line_number"
        set line [strip_comment $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([\w.]+)\s*(\]\]?)$} $line -> open name close]} {
            if {[string length $open] != [string length $close]} {
                error "$where: unbalanced table header \"$line\""
            }
            if {$table eq {[[spec]]}} {
                lappend rows $current
            }
            set table "$open$name$close"
            set current [dict create]
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$where: cannot read \"$line\""
        }
        set value [toml_value $value $where]
        if {$table eq "" && $key eq "include"} {
            foreach path $value {
                lappend rows {*}[spec_rows $path]
            }
        } elseif {$table eq {[[spec]]}} {
            if {[dict exists $current $key]} {
                error "$where: $key given twice in one row"
            }
            dict set current $key $value
        }
    }
    if {$table eq {[[spec]]}} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$config: a \[\[spec\]\] row has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max] && ![dict exists $row stretch]} {
            error "$config: row [dict get $row name] has no limit"
        }
    }
    return $rows
}

# signoff's verdict without the netlist words, which the documents give once
proc records::short_status {status} {
    regsub { on the .*$} $status {} status
    return $status
}

# Cells that signoff prepared for an output folder: {extracted schematic}
proc records::netlists {output} {
    set files [glob -nocomplain -directory [file join $output netlists] -type f *.spice]
    if {[llength $files] == 0} {
        error "no netlists in [file join $output netlists]"
    }
    set extracted {}
    set schematic {}
    foreach file [lsort $files] {
        set name [file tail $file]
        if {[regsub {\.schematic\.spice$} $name {} cell]} {
            lappend schematic $cell
        } else {
            lappend extracted [file rootname $name]
        }
    }
    return [list $extracted $schematic]
}

# A sentence on where the netlists came from, over several output folders
proc records::netlist_sentence {outputs} {
    set extracted {}
    foreach output $outputs {
        lassign [netlists $output] cells
        foreach cell $cells {
            if {$cell ni $extracted} {
                lappend extracted $cell
            }
        }
    }
    if {[llength $extracted] == 0} {
        return "Every cell is simulated from its schematic."
    }
    set names [join [lsort $extracted] ", "]
    return "The runs take $names from the extraction of [expr {[llength $extracted] == 1 ? "its" : "their"}] layout, and every other cell from its schematic."
}

# Arguments as --name value pairs, each one required once
proc records::options {arguments names} {
    set options [dict create]
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {$name ni $names} {
                error "unknown option $word"
            }
            if {[llength $arguments] == 0} {
                error "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } else {
            lappend rest $word
        }
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "--$name is missing"
        }
    }
    return [list $options $rest]
}

# reStructuredText list-table
proc records::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $cell"]
            set first 0
        }
    }
    return [join $lines \n]
}

# The run a recorded table names must have its date, revision and command
proc records::require_run {options} {
    foreach name {date revision command} {
        if {[string trim [dict get $options $name]] eq ""} {
            error "--$name is empty"
        }
    }
}

# Closing section of a recorded table: date, revision and command
proc records::run_section {options} {
    set run [list [dict get $options date] [dict get $options revision] "``[dict get $options command]``"]
    return "Run\n---\n\n[list_table {Date Revision Command} [list $run]]\n"
}

proc records::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}
