# Yosys JSON netlist to a SPICE subcircuit of sg13g2 standard cells
#
# usage: tclsh scripts/spice_netlist.tcl NETLIST.json KIT_CELLS.spice OUTPUT.spice

package require json

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Kit subcircuits
# Returns a dict from cell name to its pins in the order of the .subckt line.
proc read_kit {path} {
    set text [read_text $path "kit SPICE file"]
    regsub -all {\n\+} $text { } text

    set cells [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        dict set cells [lindex $words 1] $pins
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt in $path"
    }
    return $cells
}

# Yosys netlist
# Returns the name and body of the top module.
proc read_netlist {path} {
    set text [read_text $path "netlist"]
    if {[string trim $text] eq "" || ![json::validate $text]} {
        fail "$path is not valid JSON"
    }
    if {[catch {json::json2dict $text} netlist]} {
        fail "$path is not valid JSON: $netlist"
    }
    if {[catch {dict get $netlist modules} modules] || [catch {dict size $modules}]} {
        fail "$path holds no Yosys modules"
    }

    set candidates {}
    dict for {name body} $modules {
        set attributes [dict create]
        catch {set attributes [dict get $body attributes]}
        if {[dict exists $attributes top] && [string trimleft [dict get $attributes top] 0] ne ""} {
            return [list $name $body]
        }
        if {![dict exists $attributes blackbox]} {
            lappend candidates $name
        }
    }
    if {[llength $candidates] != 1} {
        fail "$path has no single top module (candidates: [join $candidates {, }])"
    }
    set name [lindex $candidates 0]
    return [list $name [dict get $modules $name]]
}

# Node and instance names
# SPICE names are case-insensitive and ngspice takes "0" and "gnd" as ground, so every
# name is cleaned to [A-Za-z0-9_] and then made unique in a lower-case table that
# already holds the ground aliases and the supply nodes.
set used_names [dict create 0 1 gnd 1 vddd 1 vss 1]

proc unique_name {name} {
    global used_names
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]+} $name _ name
    set name [string trim $name _]
    if {$name eq "" || [string is digit [string index $name 0]]} {
        set name n$name
    }
    set candidate $name
    set suffix 1
    while {[dict exists $used_names [string tolower $candidate]]} {
        incr suffix
        set candidate ${name}_$suffix
    }
    dict set used_names [string tolower $candidate] 1
    return $candidate
}

# Name preference: public before hidden, then shorter, then alphabetical
proc better {key other} {
    foreach a $key b $other {
        if {$a eq $b} {
            continue
        }
        if {[string is integer -strict $a] && [string is integer -strict $b]} {
            return [expr {$a < $b}]
        }
        return [expr {[string compare $a $b] < 0}]
    }
    return 0
}

# Yosys numbers nets from 2 and writes constants as strings. The JSON reader drops
# that difference, so 0 and 1 are taken as constants.
proc is_net {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

proc check_bit {bit where} {
    if {![is_net $bit] && $bit ni {0 1}} {
        fail "unknown bit '$bit' on $where"
    }
}

proc supply_node {pin} {
    switch -- [string toupper $pin] {
        VDD { return vddd }
        VSS { return vss }
    }
    return ""
}

# Tie cells
# A constant becomes the output of a kit tie cell, never an ideal source.
set tie_cells {0 sg13g2_tielo 1 sg13g2_tiehi}
set tie_nodes [dict create]

proc tie_instance {value node} {
    global kit tie_cells instances
    set cell [dict get $tie_cells $value]
    if {![dict exists $kit $cell]} {
        fail "tie cell $cell is not in the kit SPICE file"
    }
    set nodes {}
    foreach pin [dict get $kit $cell] {
        set supply [supply_node $pin]
        lappend nodes [expr {$supply ne "" ? $supply : $node}]
    }
    lappend instances [list [unique_name X${cell}] $nodes $cell]
}

proc tie_node {value} {
    global tie_nodes
    if {![dict exists $tie_nodes $value]} {
        set node [unique_name [expr {$value ? "tie_hi" : "tie_lo"}]]
        dict set tie_nodes $value $node
        tie_instance $value $node
    }
    return [dict get $tie_nodes $value]
}

# Main
if {$argc != 3} {
    puts stderr "usage: tclsh spice_netlist.tcl NETLIST.json KIT_CELLS.spice OUTPUT.spice"
    exit 2
}
lassign $argv json_path kit_path out_path

# A netlist of the wrong shape (a list where a dict belongs, a missing key) ends up
# here as a Tcl error and is reported with the file name.
if {[catch {
    set kit [read_kit $kit_path]
    lassign [read_netlist $json_path] top module
    foreach key {ports cells netnames} {
        if {![dict exists $module $key]} {
            dict set module $key [dict create]
        }
    }

    set node_of [dict create]
    set port_nodes {}
    set port_ties {}
    set instances {}

    # Ports keep their own names where legal
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            check_bit $bit "port $port"
            set node [unique_name [expr {[llength $bits] > 1 ? "${port}_$index" : $port}]]
            if {[is_net $bit]} {
                if {[dict exists $node_of $bit]} {
                    fail "ports $port and [dict get $node_of $bit] share one net, a buffer is needed"
                }
                dict set node_of $bit $node
            } else {
                lappend port_ties [list $bit $node]
            }
            lappend port_nodes $node
            incr index
        }
    }

    # Other nets take their best name, and nets with only hidden names are numbered
    set best [dict create]
    dict for {net info} [dict get $module netnames] {
        set hidden 0
        catch {set hidden [dict get $info hide_name]}
        set offset 0
        catch {set offset [dict get $info offset]}
        set upto 0
        catch {set upto [dict get $info upto]}
        set bits [dict get $info bits]
        set width [llength $bits]
        for {set i 0} {$i < $width} {incr i} {
            set bit [lindex $bits $i]
            check_bit $bit "net $net"
            if {![is_net $bit] || [dict exists $node_of $bit]} {
                continue
            }
            set number [expr {$upto ? $offset + $width - 1 - $i : $offset + $i}]
            set label [expr {$width > 1 ? "$net\[$number\]" : $net}]
            set key [list $hidden [string length $label] $label]
            if {![dict exists $best $bit] || [better $key [dict get $best $bit]]} {
                dict set best $bit $key
            }
        }
    }
    foreach bit [lsort -integer [dict keys $best]] {
        lassign [dict get $best $bit] hidden length label
        dict set node_of $bit [unique_name [expr {$hidden ? "net$bit" : $label}]]
    }

    # Cell instances in kit pin order
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $kit $type]} {
            fail "cell $name is a $type, which is not in the kit SPICE file"
        }
        set connections [dict create]
        catch {set connections [dict get $cell connections]}
        set directions [dict create]
        catch {set directions [dict get $cell port_directions]}
        set hidden 0
        catch {set hidden [dict get $cell hide_name]}
        set instance [unique_name X[expr {$hidden ? $type : $name}]]

        dict for {pin bits} $connections {
            if {[lsearch -exact [dict get $kit $type] $pin] < 0} {
                fail "cell $name connects pin $pin, which $type does not have in the kit"
            }
            if {[supply_node $pin] ne ""} {
                fail "cell $name connects supply pin $pin in the netlist"
            }
        }

        set nodes {}
        foreach pin [dict get $kit $type] {
            set supply [supply_node $pin]
            if {$supply ne ""} {
                lappend nodes $supply
                continue
            }
            set bits {}
            if {[dict exists $connections $pin]} {
                set bits [dict get $connections $pin]
            }
            if {[llength $bits] == 0} {
                # An unused output is left open on its own node
                if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                    lappend nodes [unique_name ${instance}_$pin]
                    continue
                }
                fail "pin $pin of cell $name ($type) is not connected"
            }
            if {[llength $bits] != 1} {
                fail "pin $pin of cell $name ($type) has [llength $bits] bits"
            }
            set bit [lindex $bits 0]
            check_bit $bit "pin $pin of cell $name"
            if {[is_net $bit]} {
                if {![dict exists $node_of $bit]} {
                    dict set node_of $bit [unique_name net$bit]
                }
                lappend nodes [dict get $node_of $bit]
            } else {
                lappend nodes [tie_node $bit]
            }
        }
        lappend instances [list $instance $nodes $type]
    }

    foreach tie $port_ties {
        tie_instance {*}$tie
    }

    if {[llength $instances] == 0} {
        fail "$top has no cells"
    }

    # Write
    set lines [list \
        "* Generated by scripts/spice_netlist.tcl from [file tail $json_path], do not edit" \
        "" \
        ".subckt $top [join [concat $port_nodes vddd vss]]"]
    foreach instance $instances {
        lassign $instance name nodes type
        lappend lines "$name [join $nodes] $type"
    }
    lappend lines ".ends $top"

    file mkdir [file dirname $out_path]
    set handle [open $out_path.tmp w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $out_path.tmp $out_path
    puts "spice_netlist: wrote $out_path with [llength $instances] cells"
} message]} {
    fail "cannot convert $json_path: $message"
}
