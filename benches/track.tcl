# track-mode line from three photocurrents: Rt from its slope, intercept referred to the input
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) track.dat]]

# end of each plateau, 0.1 us before the next step
set currents {0 10e-6 20e-6}
set readings {}
foreach t {11.9e-6 19.9e-6 27.9e-6} {
    lappend readings [expr {[measure::at $data v(out) $t] - [measure::at $data v(vref) $t]}]
}
lassign [measure::line $currents $readings] intercept_v rt
if {$rt < 20e3} {
    error "track slope $rt Ohm is not plausible"
}
set intercept [expr {$intercept_v / $rt}]

puts "track_intercept_ua = [expr {abs($intercept) * 1e6}]"
puts "track_intercept_signed_ua = [expr {$intercept * 1e6}]"
puts "track_rt_kohm = [expr {$rt / 1e3}]"
foreach current $currents reading $readings {
    puts "track_[expr {round($current * 1e6)}]ua_v = $reading"
}
