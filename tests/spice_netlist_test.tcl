# Checks of scripts/spice_netlist.tcl, run from the project root after synthesis

set writer   scripts/spice_netlist.tcl
set netlist  build/synth/sequencer.json
set cases    tests/cases
set out_dir  build/test/spice_netlist

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "spice_netlist_test: PDK_ROOT is not set"
    exit 1
}
set kit_file $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
foreach path [list $writer $netlist $kit_file] {
    if {![file isfile $path]} {
        puts stderr "spice_netlist_test: missing $path"
        exit 1
    }
}
file mkdir $out_dir

# Score
source [file join [file dirname [info script]] harness.tcl]

# The condition is evaluated in the caller, and an error in it counts as a miss.
proc check {name condition {detail ""}} {
    global passed failed
    if {[catch {uplevel 1 [list expr $condition]} ok]} {
        set detail "($ok)"
        set ok 0
    }
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "MISS  $name $detail"
    }
}

# Helpers
# Runs the writer and returns its exit code and messages.
proc run_writer {json output} {
    global writer kit_file
    file delete -force $output
    set code [catch {exec tclsh $writer $json $kit_file $output 2>@1} message options]
    if {$code == 0} {
        return [list 0 $message]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status ne "CHILDSTATUS"} {
        puts stderr "spice_netlist_test: cannot run the writer: $message"
        exit 1
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}

# Pins of every kit cell, read independently of the writer
proc kit_pins {path} {
    set handle [open $path r]
    set pins [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    close $handle
    return $pins
}

# Instances of a written netlist: name -> {cell nodes}, plus the subckt line
proc read_spice {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set instances [dict create]
    set header ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set header [lrange $words 1 end]
        } elseif {[string index $line 0] in {X x}} {
            dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return [list [lindex $lines 0] $header $instances $lines]
}

proc node_at {kit instance pin} {
    lassign $instance cell nodes
    return [lindex $nodes [lsearch -exact [dict get $kit $cell] $pin]]
}

set kit [kit_pins $kit_file]

# Kit pin order the checks below rely on
check "kit sg13g2_dfrbp_1 pins are Q Q_N CLK D RESET_B VDD VSS" \
    {[dict get $kit sg13g2_dfrbp_1] eq {Q Q_N CLK D RESET_B VDD VSS}} [dict get $kit sg13g2_dfrbp_1]
check "kit sg13g2_lgcp_1 pins are GCLK CLK GATE VDD VSS" \
    {[dict get $kit sg13g2_lgcp_1] eq {GCLK CLK GATE VDD VSS}} [dict get $kit sg13g2_lgcp_1]

# Sequencer netlist
set output $out_dir/sequencer.spice
lassign [run_writer $netlist $output] code message
check "writer accepts the synthesised sequencer" {$code == 0} $message
if {$code != 0} {
    puts stderr "spice_netlist_test: no netlist to check"
    exit 1
}
lassign [read_spice $output] first header instances lines

check "first line says which script wrote the file" \
    {[string match "\\**spice_netlist.tcl*" $first]} $first
check "subckt ports in order" \
    {[join $header] eq [join {sequencer clk rst_n en track hold_cycles_0 hold_cycles_1 hold_cycles_2
                              hold_cycles_3 hold_cycles_4 hold_cycles_5 pwr_on sample hold valid vddd vss}]} \
    $header

set bad_shape {}
set element_lines {}
foreach line $lines {
    if {[regexp {^[A-Za-z]} $line] && [string index $line 0] ni {X x}} {
        lappend element_lines $line
    }
}
dict for {name instance} $instances {
    lassign $instance cell nodes
    if {![dict exists $kit $cell] || [llength $nodes] != [llength [dict get $kit $cell]]} {
        lappend bad_shape $name
    }
}
check "every instance is a kit cell with all its pins" {[llength $bad_shape] == 0} $bad_shape
check "no element other than subcircuit instances" {[llength $element_lines] == 0} $element_lines

set illegal {}
set seen [dict create]
dict for {name instance} $instances {
    foreach node [lindex $instance 1] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node] || [string tolower $node] in {0 gnd}} {
            lappend illegal $node
        }
    }
}
check "node names are legal" {[llength $illegal] == 0} [lsort -unique $illegal]

# Clock gate
set gates [dict filter $instances script {name instance} {expr {[lindex $instance 0] eq "sg13g2_lgcp_1"}}]
check "one sg13g2_lgcp_1 instance" {[dict size $gates] == 1} [dict keys $gates]
set gate [lindex [dict values $gates] 0]
set gclk [node_at $kit $gate GCLK]
set gate_enable [node_at $kit $gate GATE]
check "clock gate CLK is clk" {[node_at $kit $gate CLK] eq "clk"} $gate
check "clock gate GATE is internal logic" \
    {$gate_enable ni {clk rst_n en track pwr_on sample hold valid vddd vss ""}
     && ![string match hold_cycles_* $gate_enable]} $gate
check "clock gate supplies" \
    {[node_at $kit $gate VDD] eq "vddd" && [node_at $kit $gate VSS] eq "vss"} $gate

# Flip-flops
set flops [dict filter $instances script {name instance} {expr {[lindex $instance 0] eq "sg13g2_dfrbp_1"}}]
set free_running {}
set gated {}
set misplaced {}
set q_nodes [dict create]
dict for {name flop} $flops {
    set clock [node_at $kit $flop CLK]
    if {$clock eq "clk"} {
        lappend free_running $name
    } elseif {$clock eq $gclk} {
        lappend gated $name
    } else {
        lappend misplaced "$name CLK=$clock"
    }
    if {[node_at $kit $flop RESET_B] ne "rst_n"} {
        lappend misplaced "$name RESET_B=[node_at $kit $flop RESET_B]"
    }
    if {[node_at $kit $flop VDD] ne "vddd" || [node_at $kit $flop VSS] ne "vss"} {
        lappend misplaced "$name supplies"
    }
    dict set q_nodes [node_at $kit $flop Q] $flop
}
check "dfrbp_1 CLK carries clk or the gated clock, RESET_B carries rst_n" \
    {[llength $misplaced] == 0 && [dict size $flops] > 0} $misplaced
check "two flops on the free-running clock" {[llength $free_running] == 2} $free_running
check "at most 14 flops" {[dict size $flops] <= 14} "[dict size $flops] flops"
check "every other flop on the gated clock" \
    {[llength $gated] == [dict size $flops] - 2 && [llength $gated] > 0} "[llength $gated] gated"

set synchroniser_ok 0
dict for {name flop} $flops {
    if {[node_at $kit $flop D] eq "en" && [node_at $kit $flop CLK] eq "clk"} {
        set middle [node_at $kit $flop Q]
        dict for {other second} $flops {
            if {[node_at $kit $second D] eq $middle && [node_at $kit $second CLK] eq "clk"} {
                set synchroniser_ok 1
            }
        }
    }
}
check "en passes two flops on clk" {$synchroniser_ok}

set unregistered {}
foreach output {sample hold valid} {
    if {![dict exists $q_nodes $output]} {
        lappend unregistered $output
    }
}
check "sample, hold and valid are flop Q pins" {[llength $unregistered] == 0} $unregistered

# Mode inputs
# track and hold_cycles change at any time against clk, so they may reach the D pins of
# count flops only, and track one flop alone. A change at a clock edge then tears the
# count at most, never the state. The cones are traced in the synthesised JSON.
package require json
set design [json::json2dict [text_of $netlist]]
set module [dict get $design modules sequencer]
set loads [dict create]
dict for {name cell} [dict get $module cells] {
    dict for {pin bits} [dict get $cell connections] {
        if {[dict get $cell port_directions $pin] eq "input"} {
            foreach bit $bits {
                dict lappend loads $bit [list $name $pin]
            }
        }
    }
}
set labels [dict create]
dict for {name info} [dict get $module netnames] {
    set bits [dict get $info bits]
    if {[dict exists $info hide_name] && [dict get $info hide_name]} {
        continue
    }
    set index 0
    foreach bit $bits {
        dict set labels $bit [expr {[llength $bits] > 1 ? "$name\[$index\]" : $name}]
        incr index
    }
}
set output_bits {}
foreach port {pwr_on sample hold valid} {
    lappend output_bits {*}[dict get $module ports $port bits]
}

# Flops whose D pin a port reaches through logic, by their Q net; any other sequential
# pin or output port reached is listed apart
proc mode_cone {module loads labels output_bits port} {
    set queue [dict get $module ports $port bits]
    set seen [dict create]
    set flops {}
    set stray {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue bit]
        if {[dict exists $seen $bit]} {
            continue
        }
        dict set seen $bit 1
        if {$bit in $output_bits} {
            lappend stray "output bit $bit"
        }
        if {![dict exists $loads $bit]} {
            continue
        }
        foreach load [dict get $loads $bit] {
            lassign $load name pin
            set cell [dict get $module cells $name]
            set type [dict get $cell type]
            if {$type eq "sg13g2_dfrbp_1" && $pin eq "D"} {
                set q [lindex [dict get $cell connections Q] 0]
                lappend flops [expr {[dict exists $labels $q] ? [dict get $labels $q] : "net $q"}]
            } elseif {$type eq "sg13g2_dfrbp_1" || $type eq "sg13g2_lgcp_1"} {
                lappend stray "$type $pin"
            } else {
                dict for {out bits} [dict get $cell connections] {
                    if {[dict get $cell port_directions $out] eq "output"} {
                        lappend queue {*}$bits
                    }
                }
            }
        }
    }
    return [list [lsort -unique $flops] [lsort -unique $stray]]
}

lassign [mode_cone $module $loads $labels $output_bits track] track_flops track_stray
check "track reaches the D pin of count\[5\] alone" \
    {[llength $track_flops] == 1 && [lindex $track_flops 0] eq "count\[5\]" && [llength $track_stray] == 0} \
    "$track_flops $track_stray"
lassign [mode_cone $module $loads $labels $output_bits hold_cycles] hold_flops hold_stray
set not_count [lsearch -all -inline -not -glob $hold_flops {count\[*\]}]
check "hold_cycles reaches count flops alone" \
    {[llength $hold_flops] > 0 && [llength $not_count] == 0 && [llength $hold_stray] == 0} \
    "$hold_flops $hold_stray"

# Hand-made netlist with pins listed out of kit order
set output $out_dir/swapped.spice
lassign [run_writer $cases/spice_netlist_swapped.json $output] code message
check "writer accepts the hand-made case" {$code == 0} $message
if {$code == 0} {
    lassign [read_spice $output] first header instances lines
    set flop [dict get $instances Xflop]
    check "swapped pins come out in kit order" \
        {[lindex $flop 1] eq {q Xflop_Q_N clk odd_name rst_n vddd vss}} $flop
    check "constant pin driven by a tie cell" \
        {[lindex [dict get $instances Xodd_cell_1] 1] eq {Odd_Name_2 odd_name tie_hi vddd vss}
         && [lindex [dict get $instances Xsg13g2_tiehi] 1] eq {tie_hi vddd vss}} \
        [dict get $instances Xodd_cell_1]
    check "constant port driven by a tie cell" \
        {[lindex [dict get $instances Xsg13g2_tielo] 1] eq {lo vddd vss}}
    check "odd and colliding names made legal and unique" \
        {[lindex [dict get $instances Xground_name] 1] eq {gnd_2 bus_1 vddd vss}
         && [lindex [dict get $instances Xsecond_bus] 1] eq {bus_0_2 gnd_2 vddd vss}} \
        "[dict get $instances Xground_name] / [dict get $instances Xsecond_bus]"
}

# Inputs the writer must refuse
foreach {case json} [list \
        "cell missing from the kit"  $cases/spice_netlist_nokit.json \
        "unknown bit"                $cases/spice_netlist_unknown_bit.json \
        "unconnected input pin"      $cases/spice_netlist_open_input.json \
        "garbled JSON"               $cases/spice_netlist_garbled.json \
        "missing input file"         $cases/spice_netlist_absent.json] {
    if {$case ne "missing input file" && ![file isfile $json]} {
        puts stderr "spice_netlist_test: missing $json"
        exit 1
    }
    set output $out_dir/refused.spice
    lassign [run_writer $json $output] code message
    check "writer fails on $case" {$code != 0 && ![file exists $output]} "exit $code: $message"
}

finish
