# bias start-up times read on the op-amp bias current, and its supply sensitivity
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) startup.dat]]

# A bias that never starts has no step to settle on, so the window length stands as a
# lower bound of its start time, which fails the row.
proc start_time {data edge final window} {
    set level [measure::at $data bias_ua $final]
    if {abs($level) < 0.1} {
        puts "note: bias current stayed at $level uA"
        return [expr {$window * 1e6}]
    }
    # band: 1% of the final current itself, not of the change since the edge
    return [expr {[measure::settle $data bias_ua $edge $final 0.01 $level] * 1e6}]
}

puts "start_us = [start_time $data 1e-6 21e-6 20e-6]"

# 95% of the ramp from 0 at 30 us to vdd at 130 us
set top [measure::at $data v(vdd) 140e-6]
set t95 [measure::crossing $data v(vdd) [expr {0.95 * $top}] rise 1 30e-6]
puts "ramp_us = [start_time $data $t95 149e-6 [expr {149e-6 - $t95}]]"

set high [measure::at $data bias_ua 160e-6]
set low [measure::at $data bias_ua 200e-6]
set nominal [measure::at $data bias_ua 149e-6]
puts "bias_ua = $nominal"
if {abs($nominal) < 0.1} {
    puts "note: no supply sensitivity, the bias is off"
} else {
    puts "supply_sensitivity_pct_per_v = [expr {($high - $low) / $nominal / 0.75 * 100}]"
}
