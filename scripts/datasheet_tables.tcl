# Datasheet tables from the sign-off run folders, written as doc/datasheet_tables.rst
package require json
source [file join [file dirname [info script]] sim_records.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    variable corners {tt slow fast}
    variable nominal_rt_kohm 50.0
    variable contributors_shown 5
    # placement density assumed for the sequencer's standard cells
    variable utilisation 0.6

    # Command benches, whose figures come from the real-number model or the
    # sequencer's own flow rather than from a deck on the cells
    variable command_sources {
        model {model against}
        logic {model}
        flow {routed sequencer, no simulation}
    }
}

proc datasheet::number_text {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    set text [format %.3g $value]
    if {[string match *e* $text]} {
        set text [format %.2e $value]
    }
    return $text
}

proc datasheet::limit_text {row} {
    set low [expr {[dict exists $row min] ? [number_text [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [number_text [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    if {$high ne ""} {
        return "at most $high"
    }
    return "no limit"
}

# How far a value is inside the row's limits; negative outside
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Run values

# A values.csv "where": the corner, the changed conditions, the sample, and
# for a statistic row the statistic and its sample count
proc datasheet::read_where {where place} {
    if {[regexp {^(\w+)((?: [\w.]+=\S+)*)(?: sample (\d+))?$} $where -> corner changes sample]} {
        return [dict create corner $corner point "$corner$changes" sample $sample statistic "" count 1]
    }
    if {[regexp {^(\w+)((?: [\w.]+=\S+)*), (\w+) of (\d+) samples$} $where -> corner changes statistic count]} {
        return [dict create corner $corner point "$corner$changes" sample "" statistic $statistic count $count]
    }
    error "$place: cannot read a corner from \"$where\""
}

# Folder name that signoff gives a point's run
proc datasheet::folder_name {text} {
    regsub -all {[^\w.+-]} $text _ text
    return $text
}

# values.csv of a run as a dict from each row to its entries
proc datasheet::values {folder} {
    variable corners
    set values [dict create]
    foreach entry [records::values_csv [file join $folder spec values.csv]] {
        lassign $entry row where value unit - place
        set point [read_where $where $place]
        if {[dict get $point corner] ni $corners} {
            error "$place: corner [dict get $point corner] is not one of $corners"
        }
        dict set point value [records::number $value $place]
        dict set point unit $unit
        dict lappend values $row $point
    }
    return $values
}

# What a run simulated for the core, from the cells that signoff wrote for it
proc datasheet::core_netlist {cells} {
    set text [records::read_text $cells]
    set drawn_bias [regexp -line {^\* bias, extracted by Magic\s*$} $text]
    if {[regexp -line {^\* core, extracted by Magic\s*$} $text]} {
        return [expr {$drawn_bias ? "extracted core and bias" : "extracted"}]
    }
    if {[regexp -line -nocase {^\.subckt\s+core\s} $text]} {
        return schematic
    }
    if {$drawn_bias} {
        return "extracted bias"
    }
    return "no core"
}

# Run folders behind one values.csv entry of a bench
proc datasheet::entry_folders {root bench point} {
    set base [file join $root spec $bench]
    if {[dict get $point statistic] ne ""} {
        set folders [glob -nocomplain -directory $base -type d "[folder_name [dict get $point point]]_sample_*"]
        if {[llength $folders] == 0} {
            error "no sample runs of $bench at [dict get $point point] under $base"
        }
        return [lsort $folders]
    }
    set name [dict get $point point]
    if {[dict get $point sample] ne ""} {
        append name " sample [dict get $point sample]"
    }
    set folder [file join $base [folder_name $name]]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return [list $folder]
}

# Netlist words for a row's figures
proc datasheet::source_of {root bench points} {
    variable command_sources
    set found {}
    foreach point $points {
        foreach folder [entry_folders $root $bench $point] {
            set core [core_netlist [file join $folder cells.spice]]
            if {$core ni $found} {
                lappend found $core
            }
        }
    }
    if {[dict exists $command_sources $bench]} {
        set words [dict get $command_sources $bench]
        if {$bench eq "model"} {
            # the model bench simulates the transistor pedestal on the
            # configured netlist, so it names the core it met there
            return [join [lmap core $found {expr {$core eq "no core" ? "model" : "$words $core"}}] " and "]
        }
        return $words
    }
    return [core_words $found]
}

proc datasheet::core_words {found} {
    return [join [lmap core $found {expr {$core eq "extracted" ? "extracted core" : $core eq "no core" ? "schematic, no core" : $core eq "extracted bias" ? "extracted bias, no core" : $core eq "extracted core and bias" ? $core : "schematic"}}] " and "]
}

# Verdict words of a row from the run's table.md, without the tool's netlist
# words, which the netlist column gives
proc datasheet::status_of {table row} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {![dict exists $table $about]} {
        return ""
    }
    set status [dict get $table $about status]
    set stretch [regsub { \(stretch\)$} $status {} status]
    regsub { on the \w+$} $status {} status
    return [expr {$stretch ? "$status, stretch" : $status}]
}

# One corner's cell: the value, the worst of several, or the statistic
proc datasheet::corner_cell {row points} {
    if {[llength $points] == 0} {
        return ""
    }
    set first [lindex $points 0]
    if {[dict get $first statistic] ne ""} {
        if {[llength $points] != 1} {
            error "[dict get $row name]: [llength $points] [dict get $first statistic] values at [dict get $first corner]"
        }
        return "[number_text [dict get $first value]] ([dict get $first statistic] of [dict get $first count])"
    }
    set worst ""
    foreach point $points {
        set value [dict get $point value]
        if {$worst eq "" || [margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    if {[llength $points] == 1} {
        return [number_text $worst]
    }
    return "[number_text $worst] (worst of [llength $points])"
}

# Table rows for one configuration's rows: about, limit, unit, the corners,
# netlist and status
proc datasheet::row_lines {root rows values table {label ""}} {
    variable corners
    set names [lmap row $rows {dict get $row name}]
    foreach name [dict keys $values] {
        if {$name ni $names} {
            error "$root: values.csv holds row $name, which the configuration does not define"
        }
    }
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set points [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set status [status_of $table $row]
        if {[llength $points] > 0 && $status eq ""} {
            error "$root: row $name has values but no line in spec/table.md"
        }
        if {$status eq ""} {
            set status "not in this run"
        }
        set cells {}
        foreach corner $corners {
            set here {}
            foreach point $points {
                if {[dict get $point corner] eq $corner} {
                    lappend here $point
                }
            }
            set cell [corner_cell $row $here]
            if {$cell eq ""} {
                # a row with samples and no corners of its own runs them at tt alone
                if {[dict exists $row corners] ? $corner ni [dict get $row corners] \
                        : [dict exists $row samples] && $corner ne "tt"} {
                    set cell "--"
                } else {
                    set cell "not measured"
                }
            }
            lappend cells $cell
        }
        set source ""
        if {[llength $points] > 0} {
            set bench [lindex [split [dict get $row figure] .] 0]
            set source [source_of $root $bench $points]
        }
        lappend lines [list "$about$label" [limit_text $row] $unit {*}$cells $source $status]
    }
    return $lines
}

# Figures of one run folder: what its post script printed, or the deck's
# own "name = number" lines from run.log
proc datasheet::run_figures {folder names {log post.log}} {
    set file [file join $folder $log]
    set text [records::read_text $file]
    set figures [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            dict set figures $name [records::number $value "$file:$line_number"]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$file: no $name"
        }
    }
    return $figures
}

proc datasheet::corner_folder {root bench corner} {
    set folder [file join $root spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run of $bench at $corner: $folder is missing"
    }
    return $folder
}

# Transimpedance over corners: the pedestal runs' step and the frame's read
proc datasheet::transimpedance_lines {root} {
    variable corners
    variable nominal_rt_kohm
    set lines {}
    foreach corner $corners {
        set folders [glob -nocomplain -directory [file join $root spec pedestal] -type d ${corner}_sample_* $corner]
        if {[llength $folders] == 0} {
            error "no pedestal runs at $corner under [file join $root spec pedestal]"
        }
        set rts {}
        set sources {}
        foreach folder $folders {
            lappend rts [dict get [run_figures $folder rt_kohm] rt_kohm]
            set core [core_netlist [file join $folder cells.spice]]
            if {$core ni $sources} {
                lappend sources $core
            }
        }
        set least [tcl::mathfunc::min {*}$rts]
        set greatest [tcl::mathfunc::max {*}$rts]
        set farthest [expr {abs($least - $nominal_rt_kohm) >= abs($greatest - $nominal_rt_kohm) ? $least : $greatest}]
        set frame [corner_folder $root frame $corner]
        set read [dict get [run_figures $frame read_ua] read_ua]
        lappend lines [list $corner [llength $rts] [format %.2f $least] [format %.2f $greatest] \
            [format %.2f [expr {$greatest - $least}]] \
            [format %+.2f [expr {100.0 * ($farthest - $nominal_rt_kohm) / $nominal_rt_kohm}]] \
            [format %.3f $read] [core_words $sources]]
    }
    return $lines
}

# Parameters of the real-number model and its comparison, from the model bench's
# log, a line for each figure and a column for each corner
proc datasheet::model_lines {root} {
    variable corners
    set figures {
        rt_kohm 2 {Rt (kOhm)}
        vos_mv 3 {Op-amp offset (mV)}
        track_na 0 {I_B0 less I_track in WAKE (nA)}
        inj_0_na 1 {Injection error at 0 uA dark (nA)}
        inj_5_na 1 {Injection error at 5 uA dark (nA)}
        inj_10_na 1 {Injection error at 10 uA dark (nA)}
        droop_na 3 {Droop in 100 us at the corner (nA)}
        droop_spread_na 2 {Droop spread over -20 to 85 C (nA)}
        tau_read_us 3 {Read time constant (us)}
        pedestal_model_na 2 {Pedestal, model (nA)}
        pedestal_transistor_na 2 {Pedestal, transistors (nA)}
        agree_na 3 {Agreement (nA)}
        null_miss_na 1 {Null model misses by (nA)}
    }
    set names [lmap {name digits label} $figures {set name}]
    set values [dict create]
    foreach corner $corners {
        dict set values $corner [run_figures [corner_folder $root model $corner] $names command.log]
    }
    set lines {}
    foreach {name digits label} $figures {
        lappend lines [list $label {*}[lmap corner $corners {format %.${digits}f [dict get $values $corner $name]}]]
    }
    return $lines
}

# Active power and power-down current from the frame runs
proc datasheet::power_lines {root} {
    variable corners
    set lines {}
    foreach corner $corners {
        set folder [corner_folder $root frame $corner]
        set figures [run_figures $folder {active_mw pd_ua pd_vddd_ua}]
        lappend lines [list $corner [format %.3f [dict get $figures active_mw]] \
            [format %.3f [dict get $figures pd_ua]] [format %.3f [dict get $figures pd_vddd_ua]] \
            [format %.3f [expr {[dict get $figures pd_ua] - [dict get $figures pd_vddd_ua]}]]]
    }
    return $lines
}

# Where out and vref have drifted to at the end of the frame runs, in SLEEP
# since the end of READ
proc datasheet::sleep_lines {root} {
    variable corners
    set lines {}
    foreach corner $corners {
        set file [file join [corner_folder $root frame $corner] frame.dat]
        set data [measure::load $file]
        set end [lindex [measure::scale_of $data] end]
        set logic [expr {0.5 * [measure::at $data v(vddd) $end]}]
        set read_start [measure::crossing $data v(valid) $logic rise 1]
        set read_end [measure::crossing $data v(valid) $logic fall 1 $read_start]
        # the window starts 10 ns after the fall, since the level interpolated at the
        # crossing itself can round to a hair above the threshold
        if {[measure::maximum $data v(valid) [expr {$read_end + 10e-9}] $end] > $logic} {
            error "$file: valid rises again after READ"
        }
        lappend lines [list $corner [format %.1f [expr {($end - $read_end) * 1e6}]] \
            [format %.2f [measure::at $data v(vdd) $end]] [format %.2f [measure::at $data v(out) $end]] \
            [format %.2f [measure::at $data v(vref) $end]]]
    }
    return $lines
}

# noise_contributors.txt: device, its read, sampled and combined nA rms at a
# hold of 20 cycles, and its share of the combined power
proc datasheet::contributors {file} {
    set lines [split [string trim [records::read_text $file]] \n]
    set header {device read_nA sampled_nA combined_nA share_pct}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$file: unexpected header \"[lindex $lines 0]\""
    }
    set entries {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$file:$line_number: [llength $fields] fields, the header has [llength $header]"
        }
        set entry [list [lindex $fields 0]]
        foreach value [lrange $fields 1 end] {
            lappend entry [records::number $value $file:$line_number]
        }
        lappend entries $entry
    }
    if {[llength $entries] == 0} {
        error "$file: no contributors"
    }
    return $entries
}

proc datasheet::noise_lines {root} {
    variable corners
    variable contributors_shown
    set totals {}
    set parts {}
    foreach corner $corners {
        set folder [corner_folder $root noise $corner]
        set post [run_figures $folder {noise_na noise_hold4_na noise_hold63_na read_noise_na sampled_noise_na
            noise_single_na bias_share_pct}]
        set line [list $corner]
        foreach name {noise_na noise_hold4_na noise_hold63_na read_noise_na sampled_noise_na noise_single_na} {
            lappend line [format %.2f [dict get $post $name]]
        }
        lappend line [format %.1f [dict get $post bias_share_pct]] \
            [source_of $root noise [list [dict create corner $corner point $corner sample "" statistic ""]]]
        lappend totals $line
        set shown 0
        foreach entry [contributors [file join $folder noise_contributors.txt]] {
            if {[incr shown] > $contributors_shown} {
                break
            }
            lassign $entry device read sampled combined share
            regsub {^xloops\.} $device {} device
            lappend parts [list $corner "``$device``" [format %.2f $read] [format %.2f $sampled] \
                [format %.2f $combined] [format %.1f $share]]
        }
    }
    return [list $totals $parts]
}

proc datasheet::report_verdict {report} {
    set data [json::json2dict [records::read_text $report]]
    if {![dict exists $data verdict]} {
        error "$report: no verdict"
    }
    return [dict get $data verdict]
}

proc datasheet::report_figure {report name} {
    set data [json::json2dict [records::read_text $report]]
    if {![dict exists $data figures $name]} {
        error "$report: no figure $name"
    }
    return [records::number [dict get $data figures $name] "$report: $name"]
}

# Area estimate

# Instances of a SPICE subcircuit file with continuation lines joined: the
# model or cell each names, and its parameters
proc datasheet::instances {file} {
    set text [regsub -all {\n\+} [records::read_text $file] " "]
    set found {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set parameters [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {
            error "$file: cannot read the instance [lindex $words 0]"
        }
        lappend found [list [lindex $words 0] [lindex $nodes end] $parameters]
    }
    return $found
}

# A length in um from a netlist value such as 4u or 3e-6
proc datasheet::micrometres {text where} {
    if {[regexp {^(.+?)([unp]?)$} $text -> number suffix] && $suffix ne ""} {
        return [expr {[records::number $number $where] * [dict get {u 1.0 n 1e-3 p 1e-6} $suffix]}]
    }
    return [expr {[records::number $text $where] * 1e6}]
}

# Footprint of one kit device in um2: the device with its contacts, enclosures
# and end margins, before any packing
proc datasheet::footprint {model parameters where} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: $model has no $key"
        }
        set $key [micrometres [dict get $parameters $key] "$where $key"]
    }
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos - sg13_lv_nmos - sg13_lv_pmos {
            return [expr {($w + 0.8) * ($l + 1.6)}]
        }
        cap_cmim {
            return [expr {($w + 1.2) * ($l + 1.2)}]
        }
        rppd - rsil - rhigh {
            return [expr {($w + 0.8) * ($l + 2.0)}]
        }
    }
    error "$where: no footprint for $model"
}

# Standard-cell areas from Yosys's statistics: each cell's area, the module's
# area and its cell count
proc datasheet::cell_areas {stat} {
    set areas [dict create]
    set module ""
    set cells 0
    foreach line [split [records::read_text $stat] \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(sg13g2_\w+)\s*$} $line -> count area cell]} {
            dict set areas $cell [expr {[records::number $area "$stat: $cell"] / $count}]
            incr cells $count
        } elseif {[regexp {Chip area for module '\\?(\w+)':\s*(\S+)} $line -> name area]} {
            set module [records::number $area "$stat: chip area"]
        }
    }
    if {$module eq "" || $cells == 0} {
        error "$stat: no chip area or no cells"
    }
    return [list $areas $module $cells]
}

# Kit devices of a cell and of the project cells below it: count and footprint.
# Wire-load capacitors are the schematics' estimate of the wiring, not devices.
proc datasheet::cell_devices {cell folders areas} {
    set file ""
    foreach folder $folders {
        if {[file isfile [file join $folder $cell.spice]]} {
            set file [file join $folder $cell.spice]
            break
        }
    }
    if {$file eq ""} {
        error "no netlist of $cell in $folders"
    }
    set count 0
    set total 0.0
    foreach instance [instances $file] {
        lassign $instance name model parameters
        if {$model eq "cparasitic"} {
            continue
        }
        if {[string match sg13_* $model] || $model in {cap_cmim rppd rsil rhigh}} {
            incr count
            set total [expr {$total + [footprint $model $parameters "$file: $name"]}]
        } elseif {[dict exists $areas $model]} {
            incr count
            set total [expr {$total + [dict get $areas $model]}]
        } else {
            lassign [cell_devices $model $folders $areas] below area
            incr count $below
            set total [expr {$total + $area}]
        }
    }
    return [list $count $total]
}

# Every block of the channel: the drawn areas of the core and the bias, and for
# the others their footprint scaled by the packing that the drawn core shows.
# The sequencer is its cell area at the utilisation below.
proc datasheet::area_lines {core_area bias_area folders stat} {
    variable utilisation
    lassign [cell_areas $stat] areas sequencer cells
    lassign [cell_devices core $folders $areas] core_count core_footprint
    set packing [expr {$core_area / $core_footprint}]
    set lines [list [list core $core_count [format %.0f $core_footprint] [format %.0f $core_area] "drawn"]]
    set total $core_area

    lassign [cell_devices bias $folders $areas] count footprint
    lappend lines [list bias $count [format %.0f $footprint] [format %.0f $bias_area] "drawn"]
    set total [expr {$total + $bias_area}]

    foreach block {tia phases} {
        lassign [cell_devices $block $folders $areas] count footprint
        set area [expr {$footprint * $packing}]
        set total [expr {$total + $area}]
        lappend lines [list $block $count [format %.0f $footprint] [format %.0f $area] "footprint times packing"]
    }
    set area [expr {$sequencer / $utilisation}]
    set total [expr {$total + $area}]
    lappend lines [list sequencer $cells [format %.0f $sequencer] [format %.0f $area] "cell area at [format %.0f [expr {100 * $utilisation}]]% utilisation"]
    return [list $lines $packing $total]
}

proc datasheet::document {options} {
    variable corners
    variable nominal_rt_kohm
    set run [dict get $options run]
    set models [dict get $options models]
    set core [dict get $options core]
    set bias [dict get $options bias]

    set models_rows [records::spec_rows [dict get $options config]]
    set core_rows [records::spec_rows [dict get $options core-config]]
    set bias_rows [records::spec_rows [dict get $options bias-config]]
    set lines [row_lines $models $models_rows [values $models] [records::table [file join $models spec table.md]]]
    lappend lines {*}[row_lines $core $core_rows [values $core] [records::table [file join $core spec table.md]] \
        ", core configuration"]
    lappend lines {*}[row_lines $bias $bias_rows [values $bias] [records::table [file join $bias spec table.md]] \
        ", bias configuration"]
    set rt_lines [transimpedance_lines $models]
    set power [power_lines $models]
    set model [model_lines $models]
    set sleep [sleep_lines $models]
    lassign [noise_lines $models] noise_totals noise_parts

    set report [file join $core report.json]
    set core_area [report_figure $report core.area_um2]
    set core_wiring [report_figure $report core.wiring_fF]
    set core_verdict [report_verdict $report]
    set report [file join $bias report.json]
    set bias_area [report_figure $report bias.area_um2]
    set bias_wiring [report_figure $report bias.wiring_fF]
    set bias_verdict [report_verdict $report]
    lassign [area_lines $core_area $bias_area [dict get $options cells] [dict get $options stat]] area_rows packing total

    set text ".. Generated by scripts/datasheet_tables.tcl from the $run. Do not edit by hand.\n\n"
    append text ".. |run| replace:: $run\n\n"
    append text "Measured figures\n----------------\n\n"
    append text "Every table below was written by scripts/datasheet_tables.tcl from the $run, from\n"
    append text "the run folders of the models configuration and of the configurations of the drawn core\n"
    append text "and the drawn bias.\n\n"

    append text "Rows of the specification\n~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    append text "Each row is shown at the corners tt, slow and fast. Where a row runs mismatch samples the cell\n"
    append text "gives the worst sample, and a sigma row gives the sigma of its samples. A dash marks a corner\n"
    append text "at which the row is not run. The netlist column says what was simulated for the core and the\n"
    append text "bias, read from the cells of each run: the extracted core, with or without the extracted bias,\n"
    append text "the schematic, a bench with no core in it, or the real-number model. Status is the verdict that\n"
    append text "the run wrote.\n\n"
    append text [records::list_table {Row Limit Unit tt slow fast Netlist Status} $lines]
    append text "\n\n"

    append text "Transimpedance over corners\n~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    append text "The transimpedance is taken from the 10 uA step at the end of each pedestal run, over its\n"
    append text "mismatch samples. The deviation is that of the sample farthest from the nominal\n"
    append text "[format %.0f $nominal_rt_kohm] kOhm. The frame read is the 10 uA signal of one whole frame read through the nominal\n"
    append text "[format %.0f $nominal_rt_kohm] kOhm, so it carries the frame's own transimpedance and pedestal.\n\n"
    append text [records::list_table {Corner Samples {Least (kOhm)} {Greatest (kOhm)} {Spread (kOhm)} {Farthest from nominal (%)} {Frame read (uA)} Netlist} $rt_lines]
    append text "\n\n"

    append text "Supply power\n~~~~~~~~~~~~\n\n"
    append text "Active power is the mean from both supplies from the enable edge to the end of READ. The\n"
    append text "power-down current is the mean over 20 clock cycles of SLEEP from 2 us after READ, with the\n"
    append text "clock running. Both come from the frame runs.\n\n"
    append text [records::list_table {Corner {Active power (mW)} {Power-down current (uA)} {From vddd (uA)} {From vdd (uA)}} $power]
    append text "\n\n"

    append text "Outputs in SLEEP\n~~~~~~~~~~~~~~~~\n\n"
    append text "In SLEEP ``out`` and ``vref`` are parked at ``vss``. The table gives their levels at the end of\n"
    append text "each frame run, the given time after READ ended, with the clock running. The ``sleep`` bench\n"
    append text "holds them through 2 ms of SLEEP, in the rows table above.\n\n"
    append text [records::list_table {Corner {Time in SLEEP (us)} {vdd (V)} {out (V)} {vref (V)}} $sleep]
    append text "\n\n"

    append text "Input-referred noise\n~~~~~~~~~~~~~~~~~~~~\n\n"
    append text "The noise is an estimate, since ngspice has no periodic noise analysis. Two .noise analyses\n"
    append text "give each device's spectrum. The read part S_r is the spectrum of ``out`` - ``vref`` in HOLD over\n"
    append text "the transimpedance squared, and the sampled part S_s is the spectrum of ``g`` in SAMPLE times the\n"
    append text "memory transistor's gm squared. The noise held on ``g`` at the end of SAMPLE is subtracted from\n"
    append text "the same noise as the channel reads it a hold T later, so each device adds the integral over\n"
    append text "frequency of S_r + S_s - 2 sqrt(S_r S_s) cos(2 pi f T). The memory transistor's own noise in S_s\n"
    append text "stands for the kT/C of the hold capacitor. The combined figure is given at holds of 20 clock\n"
    append text "cycles (10 us), 4 and 63 cycles, beside the read and sampled parts alone. All are those of\n"
    append text "``out`` - ``vref``, as a pseudo-differential converter reads them, and the figure of ``out``\n"
    append text "alone, with the same sampled part at 20 cycles, is given beside them. The bias's share is that\n"
    append text "of the combined power at 20 cycles.\n\n"
    append text [records::list_table {Corner {20 cycles (nA rms)} {4 cycles (nA rms)} {63 cycles (nA rms)} {Read path (nA rms)} {Sampled (nA rms)} {out alone (nA rms)} {Bias share (%)} Netlist} $noise_totals]
    append text "\n\nThe largest contributors at each corner, by their combined power at 20 cycles:\n\n"
    append text [records::list_table {Corner Device {Read (nA rms)} {Sampled (nA rms)} {Combined (nA rms)} {Share (%)}} $noise_parts]
    append text "\n\n"

    append text "Area of the drawn cells\n~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    append text "The drawn core covers [format %.0f $core_area] um2, and its extracted wiring adds [format %.0f $core_wiring] fF.\n"
    append text "The drawn bias covers [format %.0f $bias_area] um2, and its extracted wiring adds [format %.0f $bias_wiring] fF.\n"
    append text "In this run the sign-off verdict of the core's configuration was $core_verdict, and that of\n"
    append text "the bias's configuration was $bias_verdict.\n\n"

    append text "Estimated area of the channel\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    append text "The core and the bias are drawn, and the area of the other blocks is an estimate from their\n"
    append text "netlists. Each kit device is given a footprint: a MOS is (W + 0.8 um) by (L + 1.6 um) for\n"
    append text "its contacts and gate ends, a cap_cmim (w + 1.2 um) by (l + 1.2 um), and an rppd\n"
    append text "(w + 0.8 um) by (l + 2 um). Wire-load capacitors are left out. The drawn core covers\n"
    append text "[format %.2f $packing] times the footprint of its own devices, and the other analog blocks are\n"
    append text "scaled by the same packing. The transimpedance stage (tia) holds the op-amp with Rf and Cf,\n"
    append text "and the phase driver (phases) the three level shifters and the break-before-make stage. The\n"
    append text "sequencer is its standard-cell area from synthesis at the utilisation given. Wiring between\n"
    append text "the blocks is not included.\n\n"
    append text [records::list_table {Block Devices {Footprint (um2)} {Area (um2)} Basis} $area_rows]
    append text "\n\nThe whole channel comes to about [format %.0f [expr {round($total / 100.0) * 100}]] um2 by this estimate.\n"
    append text "\n"
    append text "Real-number model\n~~~~~~~~~~~~~~~~~\n\n"
    append text "The model bench takes every parameter from block runs at each corner: Rt and the read time\n"
    append text "constant from a step through the transimpedance stage, the offset from the op-amp alone, the\n"
    append text "standing-current difference in WAKE (I_B0 less I_track) and the injection error at 0, 5 and\n"
    append text "10 uA of dark current from the core alone with its summing node held at vref, and the droop\n"
    append text "over a 100 us hold, also at -20 and 85 C for its spread. The model's pedestal is then compared\n"
    append text "with the transistors' on the same frames. A null model (zero pedestal, nominal Rt) misses the\n"
    append text "transistor pedestal by the last column.\n\n"
    append text [records::list_table [list Figure {*}$corners] $model]
    append text "\n\n"
    return $text
}

proc datasheet::main {arguments} {
    set options [dict create models build/signoff/kirdarkcancel core build/signoff/core \
        bias build/signoff/bias config signoff/kirdarkcancel.toml core-config signoff/core.toml \
        bias-config signoff/bias.toml out doc/datasheet_tables.rst \
        cells {build/netlist spice} stat build/synth/sequencer_stat.txt]
    set names {models core bias config core-config bias-config cells stat run out}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![regexp {^--(.+)$} $word -> name] || $name ni $names} {
            error "unknown argument $word"
        }
        if {[llength $arguments] == 0} {
            error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    if {![dict exists $options run] || [string trim [dict get $options run]] eq ""} {
        error "--run must name the run"
    }
    records::write_file [dict get $options out] [document $options]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_tables: $message"
        exit 2
    }
}
