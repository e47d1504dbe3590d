# Sequencer testbench in Icarus, on the RTL and on the synthesised netlist
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/harness.tcl
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
file mkdir build/test

foreach {label source} {rtl rtl/sequencer.sv synth build/synth/sequencer.v} {
    if {![file exists $source]} {
        puts "MISS $label: $source is missing"
        incr failed
        continue
    }

    # Icarus prints a warning for every ifnone path of the kit models, so it goes to a log
    set image build/test/sequencer_$label.vvp
    if {[catch {exec iverilog -g2012 -o $image tests/sequencer_test.sv $source {*}$models 2> $image.log} message]} {
        puts "MISS $label: iverilog failed, see $image.log"
        incr failed
        continue
    }
    catch {exec vvp -n $image +label=$label} output
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            incr passed $good
            incr failed $bad
            set counted 1
        } elseif {[regexp {^MISS} $line]} {
            puts $line
        }
    }
    if {!$counted} {
        puts "MISS $label: the testbench printed no count"
        incr failed
    }
}

finish
