# read current, active power and power-down current of one frame
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) frame.dat]]
set logic [expr {0.5 * [measure::at $data v(vddd) 1e-6]}]

set enable [measure::crossing $data v(en_in) $logic rise 1]
set read_start [measure::crossing $data v(valid) $logic rise 1 $enable]
set read_end [measure::crossing $data v(valid) $logic fall 1 $read_start]
if {$read_end - $read_start < 3e-6} {
    error "READ lasted [expr {($read_end - $read_start) * 1e6}] us"
}

# nominal 50 kOhm, as the function rows read it
set read [expr {[measure::at $data v(out) [expr {$read_end - 20e-9}]] - [measure::at $data v(vref) [expr {$read_end - 20e-9}]]}]
puts "read_ua = [expr {$read / 50e3 * 1e6}]"

proc power {data supply t0 t1} {
    return [expr {[measure::average $data supply_$supply $t0 $t1] * [measure::at $data v($supply) $t1]}]
}
set active_vdd [power $data vdd $enable $read_end]
set active_vddd [power $data vddd $enable $read_end]
puts "active_mw = [expr {($active_vdd + $active_vddd) * 1e3}]"
puts "active_vddd_mw = [expr {$active_vddd * 1e3}]"

# 20 clock cycles of SLEEP, 2 us after the frame
set sleep_start [expr {$read_end + 2e-6}]
set sleep_end [expr {$sleep_start + 20 * 0.5e-6}]
set pd_vdd [measure::average $data supply_vdd $sleep_start $sleep_end]
set pd_vddd [measure::average $data supply_vddd $sleep_start $sleep_end]
puts "pd_ua = [expr {($pd_vdd + $pd_vddd) * 1e6}]"
puts "pd_vdd_ua = [expr {$pd_vdd * 1e6}]"
puts "pd_vddd_ua = [expr {$pd_vddd * 1e6}]"
puts "frame_us = [expr {($read_end - $enable) * 1e6}]"
