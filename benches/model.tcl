# model bench: block runs give the model's parameters, the model runs in Icarus, and the
# same frames run again on the transistors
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
model::svh $parameters [file join $folder model_params.svh]

set sources [list [file join $model::root model afe_model.sv] [file join $model::root model frames_tb.sv]]
set printed [model::icarus $folder frames_tb frames_tb $sources]

set frames [model::waves benches/model/frames.sp $folder frames frames.dat {}]
set result [compare::frames $printed $frames $parameters]

# parameters, then the comparison
foreach {name value} [compare::parameter_lines $parameters $corner_temperature] {
    puts "$name = $value"
}
dict for {name value} $result {
    puts "$name = $value"
}
