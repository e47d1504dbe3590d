# parked levels of out and vref through 2 ms of SLEEP, the vdd current there, and the wake after it
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) sleep.dat]]

# SLEEP from 18 us to 2018 us; parking settles within 2 us of its start
set park_start 20e-6
set edge 2018e-6
set step_at 2033e-6

# worst distance from vss, the stated parking level, over the whole SLEEP
foreach pin {out vref} {
    set low [measure::minimum $data v($pin) $park_start $edge]
    set high [measure::maximum $data v($pin) $park_start $edge]
    puts "sleep_${pin}_v = [expr {max(abs($low), abs($high))}]"
    puts "sleep_${pin}_end_v = [measure::at $data v($pin) [expr {$edge - 1e-9}]]"
}
puts "sleep_vdd_ua = [expr {[measure::average $data supply_vdd [expr {$edge - 1000e-6}] $edge] * 1e6}]"

# wake from the enable edge after the long SLEEP, band from Rt x 10 uA measured later
set step [expr {[measure::at $data v(out) [expr {$step_at + 7.9e-6}]] - [measure::at $data v(out) [expr {$step_at - 0.01e-6}]]}]
if {$step < 0.2} {
    error "the 10 uA step moved out by only $step V"
}
puts "sleep_wake_us = [expr {[measure::settle $data v(out) $edge $step_at 0.005 $step] * 1e6}]"
