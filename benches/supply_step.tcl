# change of the held pedestal for a vdd step of +100 and -100 mV mid-HOLD, against the run without it
source [file join [file dirname [info script]] .. scripts measure.tcl]

set read_at 17.9e-6
set pedestals {}
foreach run {flat up down} want {0 0.1 -0.1} {
    set data [measure::load [file join $::env(SIGNOFF_DIR) supply_step_$run.dat]]
    set supply_step [expr {[measure::at $data v(vdd) $read_at] - [measure::at $data v(vdd) 12.9e-6]}]
    if {abs($supply_step - $want) > 0.01} {
        error "run $run stepped vdd by [expr {$supply_step * 1e3}] mV, not [expr {$want * 1e3}] mV"
    }
    set read [expr {[measure::at $data v(out) $read_at] - [measure::at $data v(vref) $read_at]}]
    set rt [measure::transimpedance $data $read_at 25.9e-6]
    dict set pedestals $run [expr {$read / $rt * 1e9}]
    puts "pedestal_${run}_na = [dict get $pedestals $run]"
}

set up [expr {[dict get $pedestals up] - [dict get $pedestals flat]}]
set down [expr {[dict get $pedestals down] - [dict get $pedestals flat]}]
puts "supply_up_na = $up"
puts "supply_down_na = $down"
puts "supply_step_na = [expr {max(abs($up), abs($down))}]"
