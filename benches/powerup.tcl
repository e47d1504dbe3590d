# first frame after a power-up with en high, and the wake from vdd at 95%
source [file join [file dirname [info script]] .. scripts measure.tcl]

set folder $::env(SIGNOFF_DIR)

# frame: read 0.1 us before the 10 uA signal step at 18 us, Rt 7.9 us after it
set frame [measure::load [file join $folder powerup_frame.dat]]
lassign [measure::read_current $frame 17.9e-6 25.9e-6] pedestal rt
puts "powerup_pedestal_na = [expr {abs($pedestal)}]"
puts "powerup_pedestal_signed_na = $pedestal"

# wake: WAKE held to the end, 10 uA from the start and 10 uA more at 18 us; the band is
# 0.5% of the step that those 10 uA make
set wake [measure::load [file join $folder powerup_wake.dat]]
set top [measure::at $wake v(vdd) 17.9e-6]
set supply_up [measure::crossing $wake v(vdd) [expr {0.95 * $top}] rise 1]
set step [expr {[measure::at $wake v(out) 25.9e-6] - [measure::at $wake v(out) 17.99e-6]}]
if {$step < 0.2} {
    error "the 10 uA step moved out by only $step V"
}
puts "vdd_95_us = [expr {$supply_up * 1e6}]"
puts "powerup_wake_us = [expr {[measure::settle $wake v(out) $supply_up 18e-6 0.005 $step] * 1e6}]"
puts "powerup_rt_kohm = [expr {$rt / 1e3}]"
