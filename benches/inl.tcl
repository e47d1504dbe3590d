# endpoint-line INL over the eleven levels of inl.dat
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) inl.dat]]

set levels {}
set values {}
for {set k 0} {$k <= 10} {incr k} {
    set t [expr {10.9e-6 + 3e-6 * $k}]
    lappend levels [expr {2e-6 * $k}]
    lappend values [expr {[measure::at $data v(out) $t] - [measure::at $data v(vref) $t]}]
}
lassign [measure::inl $levels $values] worst signed index

puts "inl_pct = $worst"
puts "inl_signed_pct = $signed"
puts "inl_worst_ua = [expr {[lindex $levels $index] * 1e6}]"
puts "full_scale_v = [expr {[lindex $values end] - [lindex $values 0]}]"
