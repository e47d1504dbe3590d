# worst phase margin over the operating points a stability bench wrote
source [file join [file dirname [info script]] .. scripts measure.tcl]

set bench [lindex $argv 0]
set files [lsort -dictionary [glob -nocomplain -directory $::env(SIGNOFF_DIR) ${bench}_*.dat]]
if {[llength $files] == 0} {
    error "no loop-gain files from $bench"
}

set margins {}
foreach file $files {
    lassign [measure::phase_margin [measure::load $file] gain_db phase_deg] margin unity
    lappend margins $margin
    puts "[file rootname [file tail $file]]_pm_deg = $margin"
    puts "[file rootname [file tail $file]]_unity_mhz = [expr {$unity / 1e6}]"
}
puts "pm_deg = [measure::worst_min $margins]"
