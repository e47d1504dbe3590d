# Checks of scripts/datasheet_tables.tcl on the run folders of tests/cases/datasheet

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here table_harness.tcl]
source scripts/datasheet_tables.tcl
scratch_folder datasheet_tables_test

set cases tests/cases/datasheet

# Cells that each bench's runs hold
set cells_of {
    pedestal extracted settle extracted frame extracted droop extracted model extracted
    phases extracted noise no_core offset no_core startup bias
}

# Figures of the runs behind the tables beside the rows
set rt_kohm {tt {49.4 49.8 49.1} slow {54.2 53.7 54.0} fast {45.0 44.8 45.2}}
set frame_figures {
    tt {read_ua 9.86 active_mw 0.502 pd_ua 0.61 pd_vddd_ua 0.55}
    slow {read_ua 10.4 active_mw 0.45 pd_ua 0.30 pd_vddd_ua 0.28}
    fast {read_ua 8.98 active_mw 0.55 pd_ua 0.912 pd_vddd_ua 0.74}
}
# noise: combined at 20, 4 and 63 cycles, read, sampled, out alone, bias share
set noise_figures {
    tt {9.41 8.02 10.1 5.73 6.96 10.5 58.36}
    slow {10.2 8.9 10.95 4.68 5.81 12.85 56.85}
    fast {12.5 10.2 13.4 7.12 8.08 14.0 60.48}
}
# vdd, and out and vref at the end of the frame
set sleep_levels {tt {3.3 1.54 2.71} slow {3.0 1.56 2.30} fast {3.6 1.39 3.15}}

# A frame with valid high from 20 to 23.5 us, low again at 24 us, so READ
# ends at 23.75 us; out and vref ramp to their end levels, reached at 38.05 us
proc frame_data {file corner {valid_again 0}} {
    lassign [dict get $::sleep_levels $corner] vdd out vref
    set text "time v(out) v(vref) v(valid) v(vdd) v(vddd)\n"
    set times {}
    for {set index 0} {$index <= 75} {incr index} {
        lappend times [expr {$index * 0.5e-6}]
    }
    lappend times 38.05e-6
    foreach time $times {
        set us [expr {$time * 1e6}]
        set valid [expr {($us >= 19.9 && $us <= 23.6) || ($valid_again && $us > 30) ? 1.2 : 0.0}]
        set fraction [expr {$us / 38.05}]
        append text "$time [expr {$out * $fraction}] [expr {$vref * $fraction}] $valid $vdd 1.2\n"
    }
    write $file $text
}

# A signoff output folder as a run leaves it, from the case files: values.csv
# and table.md, and a run folder with its cells for every value
proc run_folder {name values table} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write [file join $folder spec values.csv] [text_of [file join $::cases $values]]
    write [file join $folder spec table.md] [text_of [file join $::cases $table]]
    set first 1
    foreach line [split [string trim [text_of [file join $::cases $values]]] \n] {
        if {$first} {
            set first 0
            continue
        }
        if {![regexp {^(\w+),("[^"]*"|[^,]*),} $line -> row where]} {
            continue
        }
        set bench [dict get {pedestal pedestal read_settling settle active_power frame function frame
            noise noise droop droop model_agreement model gap phases opamp_offset offset
            bias_startup startup} $row]
        set where [string trim $where \"]
        if {[regexp {^(\w+), sigma of (\d+) samples$} $where -> corner count]} {
            set runs {}
            for {set sample 1} {$sample <= $count} {incr sample} {
                lappend runs ${corner}_sample_$sample
            }
        } else {
            set runs [list [regsub -all {[^\w.+-]} $where _]]
        }
        foreach run $runs {
            set cells [dict get $::cells_of $bench]
            file mkdir [file join $folder spec $bench $run]
            file copy -force [file join $::cases cells_$cells.spice] [file join $folder spec $bench $run cells.spice]
        }
    }
    return $folder
}

# What the model bench prints, with a pedestal that differs at each corner
proc model_log {corner} {
    set pedestal [dict get {tt -14.27 slow -11.62 fast -14.65} $corner]
    set text ""
    foreach {name value} [list rt_kohm 49.38 vos_mv 0.0271 track_na 757.04 inj_0_na 15.64 inj_5_na 15.77 \
        inj_10_na 14.82 tau_read_us 0.194 droop_na -0.0039 droop_spread_na 1.076 \
        pedestal_model_na [expr {$pedestal + 0.01}] pedestal_transistor_na $pedestal agree_na 0.01 \
        null_miss_na [expr {abs($pedestal)}]] {
        append text "$name = $value\n"
    }
    return $text
}

# The models run with the pedestal, frame and noise figures in place
proc models_run {name} {
    set folder [run_folder $name values.csv table.md]
    foreach corner {tt slow fast} {
        set sample 0
        foreach rt [dict get $::rt_kohm $corner] {
            incr sample
            write [file join $folder spec pedestal ${corner}_sample_$sample post.log] "pedestal_na = 20.0\nrt_kohm = $rt\n"
        }
        set text ""
        dict for {figure value} [dict get $::frame_figures $corner] {
            append text "$figure = $value\n"
        }
        write [file join $folder spec frame $corner post.log] $text
        frame_data [file join $folder spec frame $corner frame.dat] $corner
        lassign [dict get $::noise_figures $corner] total hold4 hold63 read sampled single bias
        set noise [file join $folder spec noise $corner]
        write [file join $noise run.log] "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngm1_us = 38.758\nrt_kohm = 49.383\n"
        write [file join $noise post.log] [join [list "read_noise_na = $read" "sampled_noise_na = $sampled" \
            "noise_na = $total" "noise_hold4_na = $hold4" "noise_hold63_na = $hold63" "read_noise_single_na = 6.07" \
            "noise_single_na = $single" "output_noise_uv = 282.87" "top_share_pct = 17.99" "bias_share_pct = $bias"] \n]\n
        file copy -force [file join $::cases noise_contributors.txt] $noise
        write [file join $folder spec model $corner command.log] [model_log $corner]
    }
    return $folder
}

proc core_run {name} {
    set folder [run_folder $name core_values.csv core_table.md]
    file copy -force [file join $::cases report.json] $folder
    return $folder
}

proc bias_run {name} {
    set folder [run_folder $name bias_values.csv bias_table.md]
    file copy -force [file join $::cases bias_report.json] [file join $folder report.json]
    return $folder
}

# The bias run is the shared one unless a case names its own
proc options {models core {bias ""}} {
    if {$bias eq ""} {
        set bias $::bias
    }
    return [dict create models $models core $core bias $bias config $::cases/config.toml \
        core-config $::cases/core.toml bias-config $::cases/bias.toml cells $::cases/area \
        stat $::cases/area/sequencer_stat.txt run "test run of revision abc1234" \
        out [file join $::scratch datasheet.rst]]
}

proc tables_of {models core {bias ""}} {
    set out [file join $::scratch datasheet.rst]
    write $out [datasheet::document [options $models $core $bias]]
    return [rst_tables $out]
}

proc rows_by_first {table} {
    set rows [dict create]
    foreach row [lrange $table 1 end] {
        dict set rows [lindex $row 0] [lrange $row 1 end]
    }
    return $rows
}

# The script must stop with a message matching the pattern, else the complaint
proc expect_refused {pattern complaint script} {
    if {![catch {uplevel 1 $script} message]} {
        error $complaint
    }
    if {![regexp $pattern $message]} {
        error "$complaint, and failed for another reason: $message"
    }
}

set models [models_run models]
set core [core_run core]
set bias [bias_run bias]

case known_rows {
    set rows [rows_by_first [lindex [tables_of $models $core] 0]]
    expect_equal pedestal [dict get $rows {Residual pedestal, 10 uA dark}] \
        {{at most 200} nA {45.5 (worst of 3)} {20 (worst of 3)} {60 (worst of 3)} {extracted core} met}
    expect_equal settling [dict get $rows {Read-phase settling}] {{at most 2} us 1.04 1.26 0.84 {extracted core} met}
    expect_equal power [dict get $rows {Active power from both supplies}] {{at most 1.4} mW 0.502 -- -- {extracted core} met}
    expect_equal function [dict get $rows {One frame, signal read at every corner}] {{8.5 to 11.5} uA 9.86 10.4 8.98 {extracted core} met}
    expect_equal noise [dict get $rows {Input-referred noise # with a hash in the words}] \
        {{at most 15} nA 9.41 10.2 12.5 {schematic, no core} {met, stretch}}
    expect_equal droop [dict get $rows {Hold droop over 100 us at 85 C}] {{at most 50} nA 0.8 1.2 1.51 {extracted core} {met, stretch}}
    expect_equal model [dict get $rows {Model against transistors on residual pedestal}] \
        {{at most 20} nA 4.2 6 7.5 {model against extracted} met}
    expect_equal logic [dict get $rows {Sequencer bench with the model, failures}] {{at most 0} {} {not measured} -- -- {} {not measured}}
    expect_equal offset [dict get $rows {Op-amp offset, sigma of the samples}] \
        {{at most 1} mV {0.61 (sigma of 3)} {0.59 (sigma of 3)} {0.677 (sigma of 3)} {schematic, no core} met}
    expect_equal core [dict get $rows {Read-phase settling, on the extracted core, core configuration}] \
        {{at most 2} us 1.04 1.26 0.84 {extracted core} met}
}

# The greatest for a max row and the least for a min row, first, in the middle or last
case worst_in_both_orders {
    set rows [rows_by_first [lindex [tables_of $models $core] 0]]
    expect_equal gap [dict get $rows {Least break-before-make gap}] \
        {{at least 1} ns {1.69 (worst of 3)} {1.5 (worst of 3)} {1.7 (worst of 3)} {extracted core} met}
    set pedestal [lrange [dict get $rows {Residual pedestal, 10 uA dark}] 2 4]
    expect_equal "pedestal worst" $pedestal {{45.5 (worst of 3)} {20 (worst of 3)} {60 (worst of 3)}}
}

# 49.1 to 49.8 is 1.8% low at tt, 53.7 to 54.2 8.4% high at slow
case transimpedance {
    set rows [rows_by_first [lindex [tables_of $models $core] 1]]
    expect_equal tt [dict get $rows tt] {3 49.10 49.80 0.70 -1.80 9.860 {extracted core}}
    expect_equal slow [dict get $rows slow] {3 53.70 54.20 0.50 +8.40 10.400 {extracted core}}
    expect_equal fast [dict get $rows fast] {3 44.80 45.20 0.40 -10.40 8.980 {extracted core}}
}

case power {
    set rows [rows_by_first [lindex [tables_of $models $core] 2]]
    expect_equal tt [dict get $rows tt] {0.502 0.610 0.550 0.060}
    expect_equal fast [dict get $rows fast] {0.550 0.912 0.740 0.172}
}

case sleep_levels {
    set rows [rows_by_first [lindex [tables_of $models $core] 3]]
    expect_equal tt [dict get $rows tt] {14.3 3.30 1.54 2.71}
    expect_equal fast [dict get $rows fast] {14.3 3.60 1.39 3.15}
}

case sleep_valid_again {
    set folder [models_run valid_again]
    frame_data [file join $folder spec frame slow frame.dat] slow 1
    expect_refused {valid rises again after READ} "accepted a second READ in SLEEP" {tables_of $folder $core}
}

case missing_frame_data {
    set folder [models_run no_frame_data]
    file delete [file join $folder spec frame fast frame.dat]
    expect_refused {no such file} "accepted a frame run without frame.dat" {tables_of $folder $core}
}

case noise {
    set tables [tables_of $models $core]
    set rows [rows_by_first [lindex $tables 4]]
    expect_equal slow [dict get $rows slow] {10.20 8.90 10.95 4.68 5.81 12.85 56.9 {schematic, no core}}
    expect_equal fast [dict get $rows fast] {12.50 10.20 13.40 7.12 8.08 14.00 60.5 {schematic, no core}}
    set parts [lindex $tables 5]
    expect_equal "contributor count" [llength $parts] 16
    expect_equal "first contributor" [lindex $parts 1] {tt ``xbias.xmn1`` 3.81 3.96 4.12 18.6}
    expect_equal "fifth contributor" [lindex $parts 5] {tt ``xmem.xm1`` 1.59 2.21 2.52 6.9}
}

case area_and_run {
    set out [file join $scratch datasheet.rst]
    tables_of $models $core
    set text [text_of $out]
    if {![string match ".. Generated by scripts/datasheet_tables.tcl from the test run of revision abc1234.*" $text]} {
        error "first line does not name the script and the run"
    }
    if {![regexp {covers 15523 um2, and its extracted wiring adds 219 fF} $text]} {
        error "area and wiring not in the text"
    }
}

case schematic_core {
    set folder [models_run schematic_core]
    foreach run [glob -directory [file join $folder spec settle] *] {
        file copy -force [file join $cases cells_schematic.spice] [file join $run cells.spice]
    }
    file copy -force [file join $cases cells_schematic.spice] [file join $folder spec settle slow cells.spice]
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal settling [lindex [dict get $rows {Read-phase settling}] 5] schematic
    file copy -force [file join $cases cells_extracted.spice] [file join $folder spec settle tt cells.spice]
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal "mixed settling" [lindex [dict get $rows {Read-phase settling}] 5] "extracted core and schematic"
}

# a run with the drawn bias beside the drawn core names both
case drawn_core_and_bias {
    set folder [models_run drawn_core_and_bias]
    foreach run [glob -directory [file join $folder spec settle] *] {
        file copy -force [file join $cases cells_core_bias.spice] [file join $run cells.spice]
    }
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal settling [lindex [dict get $rows {Read-phase settling}] 5] "extracted core and bias"
    file copy -force [file join $cases cells_extracted.spice] [file join $folder spec settle slow cells.spice]
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal "mixed settling" [lindex [dict get $rows {Read-phase settling}] 5] "extracted core and bias and extracted core"
}

case missing_values_file {
    set folder [models_run no_values]
    file delete [file join $folder spec values.csv]
    expect_refused {no such file} "accepted a missing values file" {tables_of $folder $core}
}

case missing_cells {
    set folder [models_run no_cells]
    file delete [file join $folder spec frame fast cells.spice]
    expect_refused {no such file.*frame/fast/cells.spice} "accepted a run with no cells" {tables_of $folder $core}
}

case missing_column {
    set folder [models_run no_netlist_column]
    set text [text_of [file join $cases values.csv]]
    write [file join $folder spec values.csv] [regsub -all -line {,[^,]*$} $text {}]
    expect_refused {unexpected header} "accepted values without the netlist column" {tables_of $folder $core}
}

case garbled_value {
    set folder [models_run garbled_value]
    set text [string map {{slow sample 2,20.0,} {slow sample 2,2O.0,}} [text_of [file join $cases values.csv]]]
    write [file join $folder spec values.csv] $text
    expect_refused {"2O.0" is not a number} "accepted a garbled value" {tables_of $folder $core}
}

case garbled_line {
    set folder [models_run garbled_line]
    write [file join $folder spec values.csv] "[text_of [file join $cases values.csv]]pedestal,tt sample 4,1.0\n"
    expect_refused {3 fields, the header has 5} "accepted a short line" {tables_of $folder $core}
}

case garbled_where {
    set folder [models_run garbled_where]
    write [file join $folder spec values.csv] "[text_of [file join $cases values.csv]]pedestal,at tt sample,1.0,nA,schematic\n"
    expect_refused {cannot read a corner} "accepted an unreadable where" {tables_of $folder $core}
}

case row_not_configured {
    set folder [models_run unknown_row]
    write [file join $folder spec values.csv] "[text_of [file join $cases values.csv]]stray,tt,1.0,nA,schematic\n"
    expect_refused {holds row stray, which the configuration does not define} "accepted a row from elsewhere" {tables_of $folder $core}
}

case missing_noise_figure {
    set folder [models_run no_hold63]
    set log [file join $folder spec noise fast post.log]
    write $log [regsub -line {^noise_hold63_na = .*\n} [text_of $log] {}]
    expect_refused {no noise_hold63_na} "accepted a noise run without the 63-cycle figure" {tables_of $folder $core}
}

case old_noise_contributors {
    set folder [models_run old_contributors]
    write [file join $folder spec noise tt noise_contributors.txt] "device uV_rms share_pct\nxloops.xbias.xmn1 239.51 27.5\n"
    expect_refused {unexpected header} "accepted contributors without the read, sampled and combined parts" {tables_of $folder $core}
}

case short_noise_contributor {
    set folder [models_run short_contributor]
    set file [file join $folder spec noise slow noise_contributors.txt]
    write $file "[text_of $file]xloops.xin.xmdn 1.65 1.91 6.2\n"
    expect_refused {4 fields, the header has 5} "accepted a contributor line without its combined part" {tables_of $folder $core}
}

case missing_noise_contributors {
    set folder [models_run no_contributors]
    file delete [file join $folder spec noise slow noise_contributors.txt]
    expect_refused {no such file} "accepted a noise run without its contributors" {tables_of $folder $core}
}

case missing_frame_figure {
    set folder [models_run no_pd]
    write [file join $folder spec frame tt post.log] "read_ua = 9.86\nactive_mw = 0.502\npd_ua = 0.61\n"
    expect_refused {no pd_vddd_ua} "accepted a frame run without pd_vddd_ua" {tables_of $folder $core}
}

case row_missing_from_table {
    set folder [models_run no_table_line]
    set text [join [lsearch -all -inline -not [split [text_of [file join $cases table.md]] \n] {*Read-phase settling*}] \n]
    write [file join $folder spec table.md] $text
    expect_refused {row read_settling has values but no line} "accepted values that the verdicts leave out" {tables_of $folder $core}
}

case report_without_area {
    set folder [core_run bare_core]
    write [file join $folder report.json] {{"verdict": "PASS", "figures": {"core.wiring_fF": 219.0}}}
    expect_refused {no figure core.area_um2} "accepted a report without the area" {tables_of $models $folder}
}

# The bias row comes last, after the core's. Its runs hold no core, and the
# netlist column says so as it does for any bench without one.
case bias_row {
    set table [lindex [tables_of $models $core] 0]
    set label {Bias start-up to within 1% of final, on the extracted bias, bias configuration}
    expect_equal "last row" [lindex $table end 0] $label
    set rows [rows_by_first $table]
    expect_equal bias [dict get $rows $label] {{at most 2} us 1.21 1.65 0.957 {extracted bias, no core} met}
}

# Without the bias's 26812 um2 the total would be 68900
case bias_area {
    set out [file join $scratch datasheet.rst]
    set rows [rows_by_first [lindex [tables_of $models $core] 6]]
    expect_equal core [dict get $rows core] {3 136 15523 drawn}
    expect_equal bias [dict get $rows bias] {2 36 26812 drawn}
    expect_equal tia [dict get $rows tia] {2 452 51784 {footprint times packing}}
    expect_equal phases [dict get $rows phases] {2 13 1515 {footprint times packing}}
    set text [text_of $out]
    if {![regexp {comes to about 95700 um2} $text]} {
        error "total with the bias not in the text"
    }
    if {![regexp {The drawn bias covers 26812 um2, and its extracted wiring adds 1695 fF} $text]} {
        error "bias area and wiring not in the text"
    }
    if {![regexp {run folders of the models configuration and of the configurations of the drawn core\s+and the drawn bias} $text]} {
        error "the run folders of the bias are not named"
    }
}

case bias_report_missing {
    set folder [bias_run no_bias_report]
    file delete [file join $folder report.json]
    expect_refused {no such file: .*no_bias_report/report.json} "accepted a bias run without its report" \
        {tables_of $models $core $folder}
}

case bias_report_without_area {
    set folder [bias_run bare_bias]
    write [file join $folder report.json] {{"verdict": "PASS", "figures": {"bias.wiring_fF": 1694.79}}}
    expect_refused {no figure bias.area_um2} "accepted a bias report without the area" {tables_of $models $core $folder}
}

case bias_report_without_wiring {
    set folder [bias_run unwired_bias]
    write [file join $folder report.json] {{"verdict": "PASS", "figures": {"bias.area_um2": 26812.44}}}
    expect_refused {no figure bias.wiring_fF} "accepted a bias report without the wiring" {tables_of $models $core $folder}
}

case bias_run_missing {
    expect_refused {no such file: .*no_bias_run/spec/values.csv} "accepted a bias run that is not there" \
        {tables_of $models $core [file join $scratch no_bias_run]}
}

case bias_row_missing_from_table {
    set folder [bias_run no_bias_line]
    write [file join $folder spec table.md] [join [lrange [split [text_of [file join $cases bias_table.md]] \n] 0 1] \n]
    expect_refused {row bias_startup has values but no line} "accepted bias values that the verdicts leave out" \
        {tables_of $models $core $folder}
}

case garbled_limits {
    set limits [file join $scratch limits.toml]
    write $limits "\[\[spec\]\]\nname = \"pedestal\"\nmax 200\n"
    expect_refused {limits.toml:3: cannot read} "accepted a limits line without =" {records::spec_rows $limits}
}

case script_without_run {
    set out [file join $scratch script.rst]
    set result [run_tclsh scripts/datasheet_tables.tcl --models $models --core $core --bias $bias \
        --config $cases/config.toml --core-config $cases/core.toml --bias-config $cases/bias.toml --out $out]
    expect_failure [list {*}$result $out] {--run must name the run}
}

case script_writes {
    set out [file join $scratch script.rst]
    lassign [run_tclsh scripts/datasheet_tables.tcl --models $models --core $core --bias $bias \
        --config $cases/config.toml --core-config $cases/core.toml --bias-config $cases/bias.toml \
        --run "test run" --out $out] status output
    expect_equal status $status 0
    expect_equal "table count" [llength [rst_tables $out]] 8
}

case model_parameters {
    set rows [rows_by_first [lindex [tables_of $models $core] end]]
    expect_equal rt [dict get $rows {Rt (kOhm)}] {49.38 49.38 49.38}
    expect_equal transistors [dict get $rows {Pedestal, transistors (nA)}] {-14.27 -11.62 -14.65}
    expect_equal model [dict get $rows {Pedestal, model (nA)}] {-14.26 -11.61 -14.64}
    expect_equal null [dict get $rows {Null model misses by (nA)}] {14.3 11.6 14.7}
}

case model_figure_missing {
    set folder [models_run model_missing]
    write [file join $folder spec model slow command.log] [string map {"agree_na = 0.01\n" ""} [model_log slow]]
    expect_refused {no agree_na} "accepted a model log without its agreement" {tables_of $folder $core}
}

# Footprints: core 7.28 + 125.44 + 2.87, drawn at twice that; bias 18 + 17.64,
# drawn at 120 um2; tia 2.87 + 449.44; phases 5.443 + 7.79; sequencer 30 um2 at 60%
case area_estimate {
    lassign [datasheet::area_lines 271.18 120.0 $cases/area $cases/area/sequencer_stat.txt] lines packing total
    expect_near packing $packing 2.0 1e-9
    expect_near total $total 1372.266 1e-3
    expect_equal core [lindex $lines 0] {core 3 136 271 drawn}
    expect_equal bias [lindex $lines 1] {bias 2 36 120 drawn}
    expect_equal tia [lindex $lines 2] {tia 2 452 905 {footprint times packing}}
    expect_equal phases [lindex $lines 3] {phases 2 13 26 {footprint times packing}}
    expect_equal sequencer [lindex $lines 4] {sequencer 3 30 50 {cell area at 60% utilisation}}
}

case area_unknown_device {
    set folder [file join $scratch area_unknown]
    file copy $cases/area $folder
    write [file join $folder bias.spice] ".subckt bias vdd vss\nXq1 c b e vss npn13G2 we=0.07u le=0.9u\n.ends\n"
    expect_refused {no netlist of npn13G2} "accepted a device with no footprint" \
        {datasheet::area_lines 271.18 120.0 $folder $cases/area/sequencer_stat.txt}
}

case area_missing_netlist {
    set folder [file join $scratch area_missing]
    file copy $cases/area $folder
    file delete [file join $folder phases.spice]
    expect_refused {no netlist of phases} "accepted a block with no netlist" \
        {datasheet::area_lines 271.18 120.0 $folder $cases/area/sequencer_stat.txt}
}

case area_garbled_width {
    set folder [file join $scratch area_garbled]
    file copy $cases/area $folder
    write [file join $folder switch.spice] ".subckt switch a b\nXn a ctl b vss sg13_hv_nmos w=O.6u l=0.45u\n.ends\n"
    expect_refused {"O.6" is not a number} "accepted a garbled width" \
        {datasheet::area_lines 271.18 120.0 $folder $cases/area/sequencer_stat.txt}
}

case area_missing_stat {
    expect_refused {no such file} "accepted a missing synthesis report" \
        {datasheet::area_lines 271.18 120.0 $cases/area [file join $scratch none.txt]}
}

# A row with samples and no corners of its own runs them at tt alone, so the other corners
# are dashes, not missing figures; with corners given, a missing corner is not measured
case samples_at_tt_alone {
    set folder [models_run samples_tt]
    set values [file join $folder spec values.csv]
    write $values [join [lsearch -all -inline -not -regexp [split [text_of $values] \n] {^gap,(slow|fast) }] \n]
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal gap [lrange [dict get $rows {Least break-before-make gap}] 2 4] {{1.69 (worst of 3)} -- --}
    write $values [join [lsearch -all -inline -not -regexp [split [text_of $values] \n] {^pedestal,slow }] \n]
    set rows [rows_by_first [lindex [tables_of $folder $core] 0]]
    expect_equal pedestal [lindex [dict get $rows {Residual pedestal, 10 uA dark}] 3] {not measured}
}

case toml_inline_table_with_array {
    expect_equal "sweep" [records::toml_value {{start = [0, 1, 2]}} here] {start {0.0 1.0 2.0}}
    expect_equal "two keys" [records::toml_value {{temp = 85, cload = ["1p", "4p"]}} here] {temp 85.0 cload {1p 4p}}
    expect_equal "comma in a string" [records::toml_value {["a, b", "c"]} here] {{a, b} c}
}

case toml_unbalanced {
    expect_refused {unbalanced} "accepted an unclosed array" {records::toml_value {{start = [0, 1}} here}
    expect_refused {cannot read} "accepted a pair without =" {records::toml_value {{start [0, 1]}} here}
}

finish
