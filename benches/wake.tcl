# wake time from the enable edge, band from Rt x 10 uA measured later in the run:
# tclsh wake.tcl [EDGE_US], the enable edge at 1 us by default
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) wake.dat]]

set edge [expr {([llength $argv] > 0 ? [measure::number [lindex $argv 0] "enable edge"] : 1.0) * 1e-6}]
set final 16e-6
set step [expr {[measure::at $data v(out) 23.9e-6] - [measure::at $data v(out) 15.99e-6]}]
if {$step < 0.2} {
    error "the 10 uA step moved out by only $step V"
}

puts "wake_us = [expr {[measure::settle $data v(out) $edge $final 0.005 $step] * 1e6}]"
puts "tracked_v = [expr {[measure::at $data v(out) 15.99e-6] - [measure::at $data v(vref) 15.99e-6]}]"
puts "rt_kohm = [expr {$step / 10e-6 / 1e3}]"
