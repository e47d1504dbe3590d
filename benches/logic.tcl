# logic bench: the sequencer and the real-number model in Icarus, and the reset test
source [file join [file dirname [info script]] .. scripts model_runs.tcl]
source [file join [file dirname [info script]] .. scripts logic_figures.tcl]

set planned 1200
set folder [model::setting SIGNOFF_DIR]
set root $model::root

# Netlists and the kit's cell models
set cells [file join [model::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kit [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
set netlists [list rtl [file join $root rtl sequencer.sv] gate [file join $root build synth sequencer.v]]
set testbench [file join $root model logic_tb.sv]
set reset_testbench [file join $root model reset_tb.sv]
set model [file join $root model afe_model.sv]
foreach file [list {*}$kit {*}[dict values $netlists] $testbench $reset_testbench $model] {
    if {![file isfile $file]} {
        error "$file is missing"
    }
}

# Model parameters from this bench's own block runs
set parameters [model::parameters $folder {}]
set include [file join $folder model_params.svh]
model::svh $parameters $include
foreach deck [lsort [glob -directory $folder block_*.sp]] {
    puts "block run [file tail $deck]"
}
dict for {name value} $parameters {
    puts "$name = $value"
}

# Frames and resets on each netlist
# Each reset run holds en at one level through the reset and takes one mode, a
# hold_cycles below the floor with frames and the longest with track.
set frame_logs {}
set reset_logs {}
foreach {label netlist} $netlists {
    lappend frame_logs $label [model::icarus $folder frames_$label logic_tb [list $model $testbench $netlist {*}$kit] [list FRAMES=$planned]]
    foreach level {0 1} {
        foreach {tracked hold} {0 3 1 63} {
            set defines [list EN_LEVEL=$level TRACK_LEVEL=$tracked HOLD_CYCLES=$hold]
            lappend reset_logs $label [model::icarus $folder reset_${label}_en${level}_track$tracked reset_tb [list $reset_testbench $netlist {*}$kit] $defines]
        }
    }
}

# Read tolerance, as the testbench computed it from the parameters
set text [lindex $frame_logs 1]
foreach name {tolerance_offset_na tolerance_injection_na tolerance_droop_na_per_us tolerance_settle_na
              tolerance_na_at_10us tolerance_na_at_100us tolerance_track_settled_na} {
    puts "$name = [logic::real_value $text $name]"
}
foreach {label text} $frame_logs {
    puts "read_error_max_na_$label = [logic::real_value $text read_error_max_na]"
    puts "track_error_settled_max_na_$label = [logic::real_value $text track_error_settled_max_na]"
    puts "longest_hold_us_$label = [logic::real_value $text longest_hold_us]"
    foreach name {track_reads_settled mode_changes hold_frames_0 hold_frames_1 hold_frames_3 hold_frames_4
                  hold_frames_63 hold_frames_drawn} {
        puts "${name}_$label = [logic::count $text $name]"
    }
}

foreach {name value} [logic::figures $frame_logs $reset_logs $planned] {
    puts "$name = $value"
}
