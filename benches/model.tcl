# model bench: block runs give the model's parameters, the model runs in Icarus, and the
# same frames and the two modes run again on the transistors
source [file join [file dirname [info script]] .. scripts model_runs.tcl]
source [file join [file dirname [info script]] .. scripts model_compare.tcl]

set folder [model::setting SIGNOFF_DIR]
set corner_temperature [model::setting SIGNOFF_TEMP]

# droop at both ends of the temperature range beside the corner's own
set temperatures {}
foreach temperature {-20 85} {
    if {$temperature != $corner_temperature} {
        lappend temperatures $temperature
    }
}

set parameters [model::parameters $folder $temperatures]
dict set parameters DROOP_85 [model::droop_at $parameters $corner_temperature 85]
model::svh $parameters [file join $folder model_params.svh] {DROOP_85}

set sources [list [file join $model::root model afe_model.sv] [file join $model::root model frames_tb.sv]]
set printed [model::icarus $folder frames_tb frames_tb $sources]

# transistors: the frames, then track and the 63-cycle hold on afe with driven phases
set frames [model::waves benches/model/frames.sp $folder frames frames.dat {}]
set track [model::waves benches/model/track.sp $folder track track.dat {}]
set hold63 [model::waves benches/model/hold63.sp $folder hold63 hold63.dat {}]
set result [compare::frames $printed $frames $parameters]
set result [dict merge $result [compare::modes $printed $track $hold63 $parameters $model::track_read]]

# parameters, then the comparison, then the time of each run
foreach {name value} [compare::parameter_lines $parameters $corner_temperature] {
    puts "$name = $value"
}
dict for {name value} $result {
    puts "$name = $value"
}
dict for {name value} $model::seconds {
    puts "run_s_$name = $value"
}
