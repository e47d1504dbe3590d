# largest noise contributors at the output, from the integrated noise plot
source [file join [file dirname [info script]] .. scripts measure.tcl]

set listing [file join $::env(SIGNOFF_DIR) noise_all.txt]
if {![file isfile $listing]} {
    error "no integrated noise listing $listing"
}
set channel [open $listing r]
set lines [split [read $channel] \n]
close $channel

# ngspice lists every device's total beside its parts (thermal, flicker,
# induced gate), so a device's figure is the largest entry under its path
set total ""
set devices [dict create]
foreach line $lines {
    if {![regexp {^\s*onoise_total(\S*(?: [^=]*)?)\s*=\s*(\S+)\s*$} $line -> name text]} {
        continue
    }
    set name [string trimright $name]
    set value [measure::number $text "onoise_total$name"]
    if {$name eq ""} {
        set total $value
        continue
    }
    if {![regexp {^_[a-z]+\.(.+)\.[^.]+$} $name -> device]} {
        error "cannot read a device from onoise_total$name"
    }
    if {![dict exists $devices $device] || $value > [dict get $devices $device]} {
        dict set devices $device $value
    }
}
if {$total eq ""} {
    error "no onoise_total in $listing"
}
if {$total <= 0} {
    error "onoise_total is $total"
}
if {[dict size $devices] == 0} {
    error "no device contributions in $listing"
}

# shares of the output noise power, largest first
set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
set report [open [file join $::env(SIGNOFF_DIR) noise_contributors.txt] w]
puts $report [format "%-36s %10s %8s" device uV_rms share_pct]
set bias_power 0.0
set shown 0
foreach {device value} $ranked {
    set share [expr {100.0 * ($value / $total) ** 2}]
    if {[regexp {(^|\.)xbias\.} $device]} {
        set bias_power [expr {$bias_power + $share}]
    }
    if {[incr shown] == 1} {
        set top_share $share
    }
    if {$shown <= 12} {
        puts $report [format "%-36s %10.2f %8.1f" $device [expr {$value * 1e6}] $share]
    }
}
close $report

puts "output_noise_uv = [expr {$total * 1e6}]"
puts "top_share_pct = $top_share"
puts "bias_share_pct = $bias_power"
