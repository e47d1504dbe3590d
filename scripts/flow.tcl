# Stock OpenROAD flow on the sequencer into build/flow, then its timing at each corner alone

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set config [file join $root flow config.mk]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
set flow_home [file normalize $::env(FLOW_HOME)]
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file executable /usr/bin/time]} {
    fail "GNU time (/usr/bin/time) is not installed"
}

# Fresh run folder
# A previous run is removed, because the flow's make does not see a changed
# config.mk and would keep stale results.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file delete -force {*}[glob -nocomplain -directory $work timing_*.rpt timing_*.log flow.log]
file mkdir $work

# Tool environment
# CI has an empty HOME, and KLayout and OpenROAD keep settings there.
set home [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
if {$home eq "" || ![file writable $home]} {
    set ::env(HOME) [file join $work home]
    file mkdir $::env(HOME)
}
if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
    set ::env(TMPDIR) /tmp
}

# Flow
# make runs in build/flow, so whatever a step writes into its working folder
# stays out of FLOW_HOME.
set log [file join $work flow.log]
cd $work
set started [clock milliseconds]
set command [list make -f [file join $flow_home Makefile] \
    FLOW_HOME=$flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow failed, see $log"
}
set flow_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# One-corner timing
set results [file join $work results ihp-sg13g2 sequencer base]
foreach corner {slow fast} {
    set report [file join $work timing_$corner.rpt]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_REPORT) $report
    set ::env(FLOW_SDC) [file join $root flow sequencer.sdc]
    if {[catch {exec openroad -no_init -exit [file join $root flow corner_timing.tcl] \
            >& [file join $work timing_$corner.log]} message] || ![file isfile $report]} {
        fail "timing at $corner failed, see [file join $work timing_$corner.log]"
    }
}

puts "flow: finished in [format %.0f $flow_seconds] s, reports in $work"
