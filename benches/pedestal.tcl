# pedestal figures from a pedestal run: tclsh pedestal.tcl [READ_END_US], 18 by default
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) pedestal.dat]]

# the read is taken 0.1 us before the 10 us signal step, Rt 7.9 us after that step
set read_end [expr {([llength $argv] > 0 ? [measure::number [lindex $argv 0] "read end"] : 18.0) * 1e-6}]
set read_at [expr {$read_end - 0.1e-6}]
lassign [measure::read_current $data $read_at [expr {$read_end + 7.9e-6}]] pedestal rt

puts "pedestal_na = [expr {abs($pedestal)}]"
puts "pedestal_signed_na = $pedestal"
puts "rt_kohm = [expr {$rt / 1e3}]"
puts "x_sample_v = [measure::at $data v(xafe.xcore.x) 7.95e-6]"
puts "g_sample_v = [measure::at $data v(xafe.xcore.g) 7.95e-6]"
puts "x_step_v = [expr {[measure::at $data v(xafe.xcore.x) 7.95e-6] - [measure::at $data v(vref) 7.95e-6]}]"
puts "out_min_hold_v = [measure::minimum $data v(out) 8e-6 10e-6]"

# MC drain-source room across the WAKE to SAMPLE and SAMPLE to HOLD edges
puts "mc_vds_sample_edge_v = [measure::minimum $data mc_vds 5.9e-6 6.5e-6]"
puts "mc_vds_hold_edge_v = [measure::minimum $data mc_vds 7.9e-6 8.5e-6]"
