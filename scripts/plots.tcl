# gnuplot runs for the datasheet plots
namespace eval plots {}

# gnuplot data block from rows of numbers
proc plots::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

# Runs the script, which must write png. Anything gnuplot prints on stderr,
# a warning too, counts as a failure.
proc plots::draw {script png} {
    file mkdir [file dirname $png]
    file delete $png
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# Runs main with the script's arguments and turns an error into exit 2
proc plots::run {usage count main} {
    if {[llength $::argv] != $count} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {uplevel #0 [list $main {*}$::argv]} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 2
    }
}
