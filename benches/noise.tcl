# Input-referred noise by device: read path in HOLD, noise sampled onto g in SAMPLE, and their difference after a hold
source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval noise {
    # the beta multiplier and its mirrors
    variable bias_block xloops.xbias
    variable clock_hz 2e6
    variable main_hold 20
    variable side_holds {4 63}
    # sub-steps of each analysis step for the oscillating cross term
    variable substeps 8
    variable contributors_shown 12
    variable spectral_plot "Noise Spectral Density Curves"
    variable value_pattern {^\t[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?$}
}

proc noise::read_text {file what} {
    if {![file isfile $file]} {
        error "no $what $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# rt and gm1 as ngspice's print writes them
proc noise::read_gains {file} {
    set text [read_text $file "gain listing"]
    set gains [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(rt|gm1)\s*=\s*(\S+)\s*$} $line -> name value_text]} {
            error "$file:$line_number: unreadable line \"$line\""
        }
        if {[dict exists $gains $name]} {
            error "$file:$line_number: $name given twice"
        }
        set value [measure::number $value_text "$file:$line_number $name"]
        if {$value <= 0} {
            error "$file:$line_number: $name is $value"
        }
        dict set gains $name $value
    }
    foreach name {rt gm1} {
        if {![dict exists $gains $name]} {
            error "no $name in $file"
        }
    }
    return $gains
}

# An ASCII raw file of one noise1 plot. Returns the frequencies, the total
# output density and each device's density, all in V/sqrt(Hz).
proc noise::read_spectra {file} {
    variable spectral_plot
    variable value_pattern
    set text [read_text $file "noise spectrum file"]

    set values_at [string first "\nValues:\n" $text]
    if {$values_at < 0} {
        error "$file: no Values section"
    }
    set head [split [string range $text 0 $values_at-1] \n]
    set body [string trimright [string range $text $values_at+9 end] \n]

    # header
    set header [dict create]
    set line_number 0
    foreach line $head {
        incr line_number
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^(Title|Date|Command|Plotname|Flags|No\. Variables|No\. Points|Option): ?(.*)$} $line -> key value_text]} {
            error "$file:$line_number: unreadable header line \"$line\""
        }
        dict set header $key $value_text
    }
    if {$line ne "Variables:"} {
        error "$file: no Variables section"
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$file: no $key in the header"
        }
    }
    if {[dict get $header Plotname] ne $spectral_plot} {
        error "$file: plot \"[dict get $header Plotname]\", not \"$spectral_plot\", so its noise analysis did not run"
    }
    if {[dict get $header Flags] ne "real"} {
        error "$file: flags \"[dict get $header Flags]\", expected real"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $count] || $count < 3} {
        error "$file: unreadable variable count \"$count\""
    }
    if {![string is digit -strict $points] || $points < 2} {
        error "$file: unreadable point count \"$points\""
    }
    set count [scan $count %d]
    set points [scan $points %d]

    # variables, one a line: index, name (which may hold spaces), type
    set names {}
    foreach line [lrange $head $line_number end] {
        incr line_number
        if {![regexp {^\t([0-9]+)\t([^\t]+)\t(\S+)(?:\s.*)?$} $line -> index name type]} {
            error "$file:$line_number: unreadable variable line \"$line\""
        }
        if {[scan $index %d] != [llength $names]} {
            error "$file:$line_number: variable $index out of order"
        }
        lappend names $name
    }
    if {[llength $names] != $count} {
        error "$file: [llength $names] variables listed, the header gives $count"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$file: first variable is \"[lindex $names 0]\", not frequency"
    }

    # Values: each point is its index and frequency, one line for every other
    # variable, and a blank line between points. Every value line must be a
    # number, which one count over the body checks: the point and blank lines
    # cannot match, so the count is short by one for any line that is not a number.
    set lines [split $body \n]
    set stride [expr {$count + 1}]
    set expected [expr {$points * $stride - 1}]
    if {[llength $lines] != $expected} {
        error "$file: [llength $lines] value lines, expected $expected for $points points of $count variables"
    }
    set frequencies {}
    for {set point 0} {$point < $points} {incr point} {
        set at [expr {$point * $stride}]
        set line [lindex $lines $at]
        if {![regexp {^\s*([0-9]+)\t(\S+)$} $line -> index frequency_text]} {
            error "$file: value line [expr {$at + 1}]: unreadable point line \"$line\""
        }
        if {[scan $index %d] != $point} {
            error "$file: value line [expr {$at + 1}]: point $index out of order"
        }
        lappend frequencies [measure::number $frequency_text "$file: frequency of point $point"]
        if {$point < $points - 1 && [lindex $lines $at+$count] ne ""} {
            error "$file: value line [expr {$at + $count + 1}]: expected a blank line after point $point"
        }
    }
    set numbers [regexp -all -line $value_pattern $body]
    if {$numbers != $points * ($count - 1)} {
        set index 0
        foreach line $lines {
            set position [expr {$index % $stride}]
            if {$position != 0 && $position != $count && ![regexp $value_pattern $line]} {
                error "$file: value line [expr {$index + 1}]: \"[string trimleft $line \t]\" is not a number"
            }
            incr index
        }
        error "$file: $numbers values read, expected [expr {$points * ($count - 1)}]"
    }
    check_grid $frequencies $file

    # Each spectrum is named onoise_<letter>.<instance path>.<element>, and an
    # element's parts extend its name with _<part>. Under a path the elements
    # are the names that extend no other name there. A device is its path where
    # one element sits under it, as in a kit device's cell, and the path with
    # the element where several do, as where an extraction puts resistors
    # straight into a block.
    set spectrum ""
    set paths [dict create]
    set column -1
    foreach name $names {
        incr column
        if {$name in {frequency inoise_spectrum}} {
            continue
        }
        if {$name eq "onoise_spectrum"} {
            set spectrum $column
            continue
        }
        if {![regexp {^onoise_[a-z]+\.(.+)\.([^.]+)$} $name -> path element]} {
            error "$file: cannot read a device from \"$name\""
        }
        dict lappend paths $path [list $element $column]
    }
    if {$spectrum eq ""} {
        error "$file: no onoise_spectrum"
    }
    if {[dict size $paths] == 0} {
        error "$file: no device spectra"
    }
    set devices [dict create]
    dict for {path entries} $paths {
        set elements {}
        foreach entry $entries {
            set name [lindex $entry 0]
            set part 0
            foreach other $entries {
                set root [lindex $other 0]
                if {$root ne $name && [string first ${root}_ $name] == 0} {
                    set part 1
                    break
                }
            }
            if {!$part} {
                lappend elements $entry
            }
        }
        set distinct [lsort -unique [lmap entry $elements {lindex $entry 0}]]
        if {[llength $distinct] != [llength $elements]} {
            error "$file: no single total among the [llength $entries] spectra of $path"
        }
        foreach entry $elements {
            set device [expr {[llength $elements] == 1 ? $path : "$path.[lindex $entry 0]"}]
            dict set devices $device [column $lines $stride $points [lindex $entry 1] $file]
        }
    }
    set total [column $lines $stride $points $spectrum $file]

    # Uncorrelated sources add in power at every frequency, so a device left
    # out or read from the wrong column shows here.
    for {set point 0} {$point < $points} {incr point} {
        set power 0.0
        dict for {device densities} $devices {
            set power [expr {$power + [lindex $densities $point] ** 2}]
        }
        set want [expr {[lindex $total $point] ** 2}]
        if {abs($power - $want) > 0.01 * $want} {
            error "$file: the devices add up to [format %.4g [expr {sqrt($power)}]] V/sqrt(Hz) against onoise_spectrum [format %.4g [lindex $total $point]] at [format %.4g [lindex $frequencies $point]] Hz"
        }
    }
    return [dict create file $file frequencies $frequencies total $total devices $devices]
}

proc noise::column {lines stride points column file} {
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        set text [string range [lindex $lines [expr {$point * $stride + $column}]] 1 end]
        set value [scan $text %g]
        if {$value < 0} {
            error "$file: negative density $text in column $column at point $point"
        }
        lappend values $value
    }
    return $values
}

proc noise::check_grid {frequencies file} {
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$file: frequency $frequency does not rise from $previous"
        }
        set previous $frequency
    }
}

proc noise::same_grid {first second} {
    set f1 [dict get $first frequencies]
    set f2 [dict get $second frequencies]
    if {[llength $f1] != [llength $f2]} {
        error "[dict get $second file] has [llength $f2] frequencies, [dict get $first file] [llength $f1]"
    }
    foreach a $f1 b $f2 {
        if {abs($a - $b) > 1e-9 * $a} {
            error "[dict get $second file] is at $b Hz where [dict get $first file] is at $a Hz"
        }
    }
}

# Integration

# Sub-points that split each step into substeps, evenly in log frequency
proc noise::fine_grid {frequencies} {
    variable substeps
    set fine [list [lindex $frequencies 0]]
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        for {set k 1} {$k < $substeps} {incr k} {
            lappend fine [expr {$low * ($high / $low) ** (double($k) / $substeps)}]
        }
        lappend fine $high
    }
    return $fine
}

# A density at the sub-points, a power law between analysis points as ngspice
# takes it for its own integrated noise, straight where either end is zero
proc noise::refine {values frequencies} {
    variable substeps
    set fine [list [lindex $values 0]]
    foreach low $values high [lrange $values 1 end] f_low $frequencies f_high [lrange $frequencies 1 end] {
        if {$high eq ""} {
            break
        }
        for {set k 1} {$k < $substeps} {incr k} {
            set t [expr {double($k) / $substeps}]
            if {$low > 0 && $high > 0} {
                lappend fine [expr {$low ** (1.0 - $t) * $high ** $t}]
            } else {
                set f [expr {$f_low * ($f_high / $f_low) ** $t}]
                lappend fine [expr {$low + ($high - $low) * ($f - $f_low) / ($f_high - $f_low)}]
            }
        }
        lappend fine $high
    }
    return $fine
}

# Weights of the integral of g(f) cos(2 pi f T) over the sub-points, with g
# straight on each sub-step and the cosine integrated exactly, so that a
# cosine far faster than the grid averages out instead of aliasing. T = 0
# gives the trapezoid rule.
proc noise::weights {fine hold} {
    set omega [expr {2.0 * acos(-1) * $hold}]
    set weights [lrepeat [llength $fine] 0.0]
    set index 0
    foreach low [lrange $fine 0 end-1] high [lrange $fine 1 end] {
        set h [expr {$high - $low}]
        set center [expr {0.5 * ($low + $high)}]
        set theta [expr {0.5 * $omega * $h}]
        if {$theta < 1e-3} {
            set sinc [expr {1.0 - $theta ** 2 / 6.0}]
            set slope [expr {$theta / 3.0 - $theta ** 3 / 30.0}]
        } else {
            set sinc [expr {sin($theta) / $theta}]
            set slope [expr {(sin($theta) - $theta * cos($theta)) / $theta ** 2}]
        }
        set even [expr {cos($omega * $center) * $sinc}]
        set odd [expr {sin($omega * $center) * $slope}]
        lset weights $index [expr {[lindex $weights $index] + 0.5 * $h * ($even + $odd)}]
        incr index
        lset weights $index [expr {[lindex $weights $index] + 0.5 * $h * ($even - $odd)}]
    }
    return $weights
}

proc noise::dot {weights values} {
    set sum 0.0
    foreach weight $weights value $values {
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

# Powers of one device: read, sampled and, for each hold, the integral of
# S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T). The spectra carry no phase, so
# the two parts are taken as the same noise, fully correlated and subtracted.
# Densities are in A^2/Hz at the sub-points, and a device missing from one
# analysis has an empty list there.
proc noise::device_power {read sampled flat holds} {
    set read_power [expr {[llength $read] ? [dot $flat $read] : 0.0}]
    set sampled_power [expr {[llength $sampled] ? [dot $flat $sampled] : 0.0}]
    set result [dict create read $read_power sampled $sampled_power]
    if {[llength $read] && [llength $sampled]} {
        set geometric [lmap r $read s $sampled {expr {sqrt($r * $s)}}]
    }
    dict for {hold weights} $holds {
        set power [expr {$read_power + $sampled_power}]
        if {[info exists geometric]} {
            set power [expr {$power - 2.0 * [dot $weights $geometric]}]
        }
        # the integrand is never negative, so only rounding may take the sum below zero
        if {$power < 0} {
            if {$power < -1e-9 * ($read_power + $sampled_power)} {
                error "combined power $power at a hold of $hold s"
            }
            set power 0.0
        }
        dict set result $hold $power
    }
    return $result
}

# Each device's powers in A^2 for a read analysis and the sampled one, the
# read densities divided by rt squared and the sampled ones times gm1 squared
proc noise::device_powers {read sampled rt gm1 holds} {
    set frequencies [dict get $read frequencies]
    set fine [fine_grid $frequencies]
    set flat [weights $fine 0.0]
    set hold_weights [dict create]
    foreach hold $holds {
        dict set hold_weights $hold [weights $fine $hold]
    }
    set read_devices [dict get $read devices]
    set sampled_devices [dict get $sampled devices]
    set names [lsort -unique [concat [dict keys $read_devices] [dict keys $sampled_devices]]]
    set powers [dict create]
    foreach device $names {
        set read_density {}
        set sampled_density {}
        if {[dict exists $read_devices $device]} {
            set read_density [refine [lmap v [dict get $read_devices $device] {expr {($v / $rt) ** 2}}] $frequencies]
        }
        if {[dict exists $sampled_devices $device]} {
            set sampled_density [refine [lmap v [dict get $sampled_devices $device] {expr {($v * $gm1) ** 2}}] $frequencies]
        }
        dict set powers $device [device_power $read_density $sampled_density $flat $hold_weights]
    }
    return $powers
}

# rms of a density in V/sqrt(Hz) on its own grid
proc noise::rms {densities frequencies} {
    set fine [fine_grid $frequencies]
    return [expr {sqrt([dot [weights $fine 0.0] [refine [lmap v $densities {expr {$v ** 2}}] $frequencies]])}]
}

proc noise::sum {powers key} {
    set total 0.0
    dict for {device power} $powers {
        set total [expr {$total + [dict get $power $key]}]
    }
    return $total
}

# Shares of the combined power at the main hold, largest first, with the bias block's sum
proc noise::write_shares {report powers hold} {
    variable bias_block
    variable contributors_shown
    set total [sum $powers $hold]
    if {!($total > 0)} {
        error "no combined noise power for $report"
    }
    set ranked {}
    dict for {device power} $powers {
        lappend ranked [list $device [dict get $power $hold] [dict get $power read] [dict get $power sampled]]
    }
    set ranked [lsort -real -decreasing -index 1 $ranked]
    set channel [open $report w]
    puts $channel [format "%-36s %10s %10s %10s %9s" device read_nA sampled_nA combined_nA share_pct]
    set bias_share 0.0
    set shown 0
    foreach entry $ranked {
        lassign $entry device combined read sampled
        set share [expr {100.0 * $combined / $total}]
        if {[string first $bias_block. $device] == 0} {
            set bias_share [expr {$bias_share + $share}]
        }
        if {[incr shown] == 1} {
            set top_share $share
        }
        if {$shown <= $contributors_shown} {
            puts $channel [format "%-36s %10.3f %10.3f %10.3f %9.1f" $device \
                [expr {sqrt($read) * 1e9}] [expr {sqrt($sampled) * 1e9}] [expr {sqrt($combined) * 1e9}] $share]
        }
    }
    close $channel
    return [list $top_share $bias_share]
}

proc noise::main {folder} {
    variable clock_hz
    variable main_hold
    variable side_holds

    set gains [read_gains [file join $folder noise_gains.txt]]
    set rt [dict get $gains rt]
    set gm1 [dict get $gains gm1]
    set sampled [read_spectra [file join $folder noise_sample.raw]]
    set read [read_spectra [file join $folder noise_read.raw]]
    set single [read_spectra [file join $folder noise_read_single.raw]]

    # A noise analysis that fails leaves the previous plot current, and the
    # deck then writes an earlier analysis's spectra a second time.
    foreach {first second} [list $sampled $read $sampled $single $read $single] {
        if {[dict get $first total] eq [dict get $second total]} {
            error "[dict get $second file] repeats [dict get $first file], so its analysis did not run"
        }
    }
    same_grid $sampled $read
    same_grid $sampled $single

    set seconds [dict create]
    foreach cycles [list $main_hold {*}$side_holds] {
        dict set seconds $cycles [expr {$cycles / $clock_hz}]
    }
    set holds [dict values $seconds]
    set main [dict get $seconds $main_hold]
    set powers [device_powers $read $sampled $rt $gm1 $holds]
    set single_powers [device_powers $single $sampled $rt $gm1 [list $main]]

    set frequencies [dict get $read frequencies]
    set figures [list \
        read_noise_na [expr {sqrt([sum $powers read]) * 1e9}] \
        sampled_noise_na [expr {sqrt([sum $powers sampled]) * 1e9}] \
        noise_na [expr {sqrt([sum $powers $main]) * 1e9}]]
    foreach cycles $side_holds {
        lappend figures noise_hold${cycles}_na [expr {sqrt([sum $powers [dict get $seconds $cycles]]) * 1e9}]
    }
    lappend figures \
        read_noise_single_na [expr {sqrt([sum $single_powers read]) * 1e9}] \
        noise_single_na [expr {sqrt([sum $single_powers $main]) * 1e9}] \
        output_noise_uv [expr {[rms [dict get $read total] $frequencies] * 1e6}] \
        output_noise_single_uv [expr {[rms [dict get $single total] $frequencies] * 1e6}] \
        sampled_g_uv [expr {[rms [dict get $sampled total] $frequencies] * 1e6}]
    lassign [write_shares [file join $folder noise_contributors.txt] $powers $main] top_share bias_share
    lassign [write_shares [file join $folder noise_contributors_single.txt] $single_powers $main] \
        top_single_share bias_single_share
    lappend figures top_share_pct $top_share bias_share_pct $bias_share \
        top_share_single_pct $top_single_share bias_share_single_pct $bias_single_share
    foreach {name value} $figures {
        puts "$name = [format %.5g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "noise: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {noise::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
