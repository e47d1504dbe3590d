# largest movement of the input node over the 0 to 30 uA ramp
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) inmove.dat]]

puts "move_mv = [expr {[measure::span $data v(in) 11e-6 31e-6] * 1e3}]"
puts "in_zero_v = [measure::at $data v(in) 11e-6]"
