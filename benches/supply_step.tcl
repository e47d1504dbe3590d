# change of the held pedestal for vdd steps of +100 and -100 mV at four moments of HOLD,
# against the frame without a step
source [file join [file dirname [info script]] .. scripts measure.tcl]

# the deck's moments, and the read 0.1 us before the end of HOLD
set moments {1 8.1e-6 2 13e-6 3 16.9e-6 4 17.4e-6}
set read_at 17.9e-6

proc pedestal_na {data} {
    return [lindex [measure::read_current $data $::read_at 25.9e-6] 0]
}

set flat [measure::load [file join $::env(SIGNOFF_DIR) supply_step_flat.dat]]
if {[measure::span $flat v(vdd) 1e-6 $read_at] > 0.01} {
    error "the frame without a step moved vdd by [measure::span $flat v(vdd) 1e-6 $read_at] V"
}
set flat_na [pedestal_na $flat]
puts "pedestal_flat_na = $flat_na"

set worst 0.0
foreach {moment step_at} $moments {
    foreach run {up down} want {0.1 -0.1} {
        set data [measure::load [file join $::env(SIGNOFF_DIR) supply_step_${run}_$moment.dat]]
        set before [measure::at $data v(vdd) [expr {$step_at - 0.05e-6}]]
        set after [measure::at $data v(vdd) [expr {$step_at + 0.07e-6}]]
        if {abs($after - $before - $want) > 0.01 || abs([measure::at $data v(vdd) $read_at] - $after) > 0.001} {
            error "run ${run}_$moment stepped vdd by [expr {($after - $before) * 1e3}] mV at [expr {$step_at * 1e6}] us, not [expr {$want * 1e3}] mV"
        }
        set change [expr {[pedestal_na $data] - $flat_na}]
        puts "supply_${run}_${moment}_na = $change"
        set worst [expr {max($worst, abs($change))}]
    }
}
puts "supply_step_na = $worst"
