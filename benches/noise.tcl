# noise shares at out - vref, as the ADC reads it, and at out alone
source [file join [file dirname [info script]] .. scripts measure.tcl]

# the beta multiplier and its mirrors
set bias_block xloops.xbias

proc read_listing {file} {
    if {![file isfile $file]} {
        error "no integrated noise listing $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Total and each device's rms at the output. ngspice lists every device's
# total beside its parts (thermal, flicker, induced gate), so a device's
# figure is the largest entry under its path.
proc device_noise {file text} {
    set total ""
    set devices [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([io])noise_total(\S*(?: [^=]*)?)\s*=\s*(\S+)\s*$} $line -> side name value_text]} {
            error "$file:$line_number: unreadable line \"$line\""
        }
        if {$side eq "i"} {
            continue
        }
        set name [string trimright $name]
        set value [measure::number $value_text "$file:$line_number onoise_total$name"]
        if {$name eq ""} {
            set total $value
            continue
        }
        if {![regexp {^_[a-z]+\.(.+)\.[^.]+$} $name -> device]} {
            error "$file:$line_number: cannot read a device from onoise_total$name"
        }
        if {![dict exists $devices $device] || $value > [dict get $devices $device]} {
            dict set devices $device $value
        }
    }
    if {$total eq ""} {
        error "no onoise_total in $file"
    }
    if {$total <= 0} {
        error "$file: onoise_total is $total"
    }
    if {[dict size $devices] == 0} {
        error "no device contributions in $file"
    }

    # Uncorrelated sources add in power, so the devices must give the total
    # back. A dropped or truncated part of the listing shows up here.
    set power 0.0
    dict for {device value} $devices {
        set power [expr {$power + $value ** 2}]
    }
    set ratio [expr {sqrt($power) / $total}]
    if {abs($ratio - 1.0) > 0.02} {
        error "$file: the devices add up to [format %.4g [expr {sqrt($power)}]] V rms against onoise_total [format %.4g $total]"
    }
    return [list $total $devices]
}

# Shares of the output noise power, largest first, with the bias's sum
proc write_shares {report total devices} {
    set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
    set channel [open $report w]
    puts $channel [format "%-36s %10s %8s" device uV_rms share_pct]
    set bias_share 0.0
    set shown 0
    foreach {device value} $ranked {
        set share [expr {100.0 * ($value / $total) ** 2}]
        if {[string first $::bias_block. $device] == 0} {
            set bias_share [expr {$bias_share + $share}]
        }
        if {[incr shown] == 1} {
            set top_share $share
        }
        if {$shown <= 12} {
            puts $channel [format "%-36s %10.2f %8.1f" $device [expr {$value * 1e6}] $share]
        }
    }
    close $channel
    return [list [expr {$total * 1e6}] $top_share $bias_share]
}

set folder $::env(SIGNOFF_DIR)
set differential_file [file join $folder noise_all.txt]
set single_file [file join $folder noise_single_all.txt]
set differential_text [read_listing $differential_file]
set single_text [read_listing $single_file]

# A noise analysis that fails leaves the previous plot current, and print
# all then lists the differential analysis a second time.
if {$single_text eq $differential_text} {
    error "$single_file repeats $differential_file, so the analysis of out alone did not run"
}

lassign [device_noise $differential_file $differential_text] total devices
lassign [write_shares [file join $folder noise_contributors.txt] $total $devices] output_uv top_share bias_share
lassign [device_noise $single_file $single_text] total devices
lassign [write_shares [file join $folder noise_contributors_single.txt] $total $devices] \
    output_single_uv top_single_share bias_single_share

puts "output_noise_uv = $output_uv"
puts "top_share_pct = $top_share"
puts "bias_share_pct = $bias_share"
puts "output_noise_single_uv = $output_single_uv"
puts "top_share_single_pct = $top_single_share"
puts "bias_share_single_pct = $bias_single_share"
