# output drift over 100 us of HOLD, input-referred through Rt from a later step
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) droop.dat]]

set rt [measure::transimpedance $data 109.9e-6 117.9e-6]
set drift [expr {[measure::at $data v(out) 109.9e-6] - [measure::at $data v(out) 9.9e-6]}]

puts "droop_na = [expr {abs($drift) / $rt * 1e9}]"
puts "droop_signed_na = [expr {$drift / $rt * 1e9}]"
