# Running the benches/*.tcl post scripts on made-up run folders

# An empty run folder under the scratch folder
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Waveforms
proc pwl {points t} {
    set t_previous [lindex $points 0]
    set v_previous [lindex $points 1]
    if {$t <= $t_previous} {
        return $v_previous
    }
    foreach {t_next v_next} [lrange $points 2 end] {
        if {$t <= $t_next} {
            return [expr {$v_previous + ($v_next - $v_previous) * ($t - $t_previous) / ($t_next - $t_previous)}]
        }
        set t_previous $t_next
        set v_previous $v_next
    }
    return $v_previous
}

proc knots {args} {
    set times {}
    foreach points $args {
        foreach {t value} $points {
            lappend times $t
        }
    }
    return $times
}

# Random steps, finer inside each {t0 t1 step} span. No step runs past a
# breakpoint, so a piecewise-linear waveform on this grid interpolates back
# exactly. With doubled, every breakpoint is written twice, as ngspice does.
proc time_grid {t_end coarse spans breakpoints seed {doubled 1}} {
    expr {srand($seed)}
    foreach {t0 t1 fine} $spans {
        lappend breakpoints $t0 $t1
    }
    set breakpoints [lsort -real -unique $breakpoints]
    set times {0.0}
    set t 0.0
    while {$t < $t_end} {
        set step $coarse
        foreach {t0 t1 fine} $spans {
            if {$t >= $t0 && $t < $t1} {
                set step [expr {min($step, $fine)}]
            }
        }
        set next [expr {min($t + $step * (0.3 + 1.4 * rand()), $t_end)}]
        set repeat 0
        foreach breakpoint $breakpoints {
            if {$breakpoint > $t && $breakpoint <= $next} {
                set next $breakpoint
                set repeat [expr {$doubled && $breakpoint < $t_end}]
                break
            }
        }
        lappend times $next
        if {$repeat} {
            lappend times $next
        }
        set t $next
    }
    return $times
}

# A wrdata file: a header line, then one row a time point
proc write_rows {folder file names rows {digits 8}} {
    set channel [open [file join $folder $file] w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .${digits}e" $value}] " "]
    }
    close $channel
}

# Running a post script
proc run_post {folder script args} {
    set ::env(SIGNOFF_DIR) $folder
    return [run_tclsh benches/$script.tcl {*}$args]
}

# First line of the output that is not a figure
proc complaint {output} {
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line ne "" && ![regexp {^\w+ = } $line]} {
            return $line
        }
    }
    return "no message"
}

proc figures {folder script args} {
    lassign [run_post $folder $script {*}$args] status output
    if {$status != 0} {
        error "$script.tcl exited with $status: [complaint $output]"
    }
    set table [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            dict set table $name $value
        }
    }
    return $table
}

proc expect_figure {table name want tolerance} {
    if {![dict exists $table $name]} {
        error "no \"$name = \" line in the output"
    }
    expect_near $name [dict get $table $name] $want $tolerance
}

proc expect_failure {folder pattern script args} {
    lassign [run_post $folder $script {*}$args] status output
    if {$status == 0} {
        error "$script.tcl exited with 0 and printed [string map {\n "; "} [string trim $output]]"
    }
    if {![regexp -nocase -- $pattern $output]} {
        error "$script.tcl exited with $status but not for /$pattern/: [complaint $output]"
    }
}

# Broken copies of a good run folder: no data file, a needed column left
# out, a word in place of a number
proc broken_cases {label good_folder file column missing_pattern script args} {
    set channel [open [file join $good_folder $file] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    case ${label}_missing_file {
        expect_failure [run_folder ${label}_missing_file] $missing_pattern $script {*}$args
    }

    case ${label}_missing_column {
        set index [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $column]
        if {$index < 1} {
            error "no column $column in $file"
        }
        set rows [lmap line $lines {
            join [lreplace [regexp -all -inline {\S+} $line] $index $index] "  "
        }]
        set folder [run_folder ${label}_missing_column]
        set channel [open [file join $folder $file] w]
        puts $channel [join $rows \n]
        close $channel
        expect_failure $folder "no vector \"[string map {( \\( ) \\)} $column]\"" $script {*}$args
    }

    case ${label}_garbled {
        set fields [regexp -all -inline {\S+} [lindex $lines 5]]
        set garbled [lreplace $lines 5 5 [join [lreplace $fields 1 1 high] "  "]]
        set folder [run_folder ${label}_garbled]
        set channel [open [file join $folder $file] w]
        puts $channel [join $garbled \n]
        close $channel
        expect_failure $folder {"high" is not a number} $script {*}$args
    }
}

# Each script must fail without SIGNOFF_DIR
proc expect_signoff_dir_needed {scripts args} {
    set saved $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
    set quiet {}
    foreach script $scripts {
        if {![catch {exec tclsh benches/$script.tcl {*}$args 2>@1}]} {
            lappend quiet $script
        }
    }
    set ::env(SIGNOFF_DIR) $saved
    if {[llength $quiet] > 0} {
        error "exited with 0 without SIGNOFF_DIR: $quiet"
    }
}
