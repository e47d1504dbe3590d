# overload figures from overload.dat
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) overload.dat]]

# second frame: zero-signal read at the end of HOLD, then the 10 uA step for Rt
lassign [measure::read_current $data 22.9e-6 26.9e-6] pedestal rt
puts "pedestal_na = [expr {abs($pedestal)}]"
puts "pedestal_signed_na = $pedestal"
puts "rt_kohm = [expr {$rt / 1e3}]"

# first frame: its 30 uA sample read back in HOLD with 30 uA still in, and
# the held gate's last 0.5 us of SAMPLE
set first [expr {[measure::at $data v(out) 9.9e-6] - [measure::at $data v(vref) 9.9e-6]}]
puts "first_read_na = [expr {$first / $rt * 1e9}]"
puts "first_g_move_mv = [expr {([measure::at $data v(xafe.xcore.g) 7.95e-6] - [measure::at $data v(xafe.xcore.g) 7.45e-6]) * 1e3}]"

# how hard WAKE was driven; clipped_v is how far out stayed below vref + Rt x 30 uA
set wake_max [measure::maximum $data v(out) 1e-6 6e-6]
puts "wake_out_max_v = $wake_max"
puts "wake_headroom_v = [expr {[measure::at $data v(vdd) 5.9e-6] - $wake_max}]"
puts "wake_clipped_v = [expr {[measure::at $data v(vref) 5.9e-6] + $rt * 30e-6 - $wake_max}]"
puts "hold_out_min_v = [measure::minimum $data v(out) 10e-6 11e-6]"
puts "x_sample_v = [measure::at $data v(xafe.xcore.x) 12.95e-6]"
