# read settling after the HOLD edge, band 0.5% of the step in this run
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) settle.dat]]

set edge 8e-6
puts "settle_us = [expr {[measure::settle $data v(out) $edge 14e-6 0.005] * 1e6}]"
puts "step_v = [expr {[measure::at $data v(out) 14e-6] - [measure::at $data v(out) $edge]}]"
puts "x_sample_v = [measure::at $data v(xafe.xcore.x) 7.95e-6]"
puts "out_min_hold_v = [measure::minimum $data v(out) $edge 10e-6]"

# MC drain-source room across the WAKE to SAMPLE and SAMPLE to HOLD edges
puts "mc_vds_sample_edge_v = [measure::minimum $data mc_vds 5.9e-6 6.5e-6]"
puts "mc_vds_hold_edge_v = [measure::minimum $data mc_vds 7.9e-6 8.5e-6]"
