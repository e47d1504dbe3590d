# phase driver figures from phases.dat
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::load [file join $::env(SIGNOFF_DIR) phases.dat]]
set times [measure::scale_of $data]
set supply [measure::column $data v(vdd)]

# Every gate line is judged at half of vdd. A switch counts as closed as soon
# as either of its gates has crossed, and as open only once both have.
foreach line {s0 s1 s2 pwr} {
    set high($line) [measure::column $data v(xafe.$line)]
    set low($line) [measure::column $data v(xafe.${line}_b)]
}

# Times in the deck
set vddd_rise 31e-6
set vddd_up 32e-6
set wake 35e-6
set edges {
    wake_sample 39e-6 {s0 s2} s1
    sample_hold 41e-6 s1 s2
    read_sample 43e-6 s2 s1
    sample_hold_again 44e-6 s1 s2
}
set edge_window 200e-9
set count_from_vdd 1.2

# Crossings of a gate line through half of vdd inside a window
proc crossings {line side direction t0 t1} {
    set values [set ::${side}($line)]
    set found {}
    set count [llength $::times]
    set start [expr {max([lsearch -bisect -real $::times $t0], 0)}]
    for {set index $start} {$index < $count - 1} {incr index} {
        set ta [lindex $::times $index]
        set tb [lindex $::times $index+1]
        if {$ta >= $t1} {
            break
        }
        if {$tb <= $t0 || $tb == $ta} {
            continue
        }
        set ma [expr {[lindex $values $index] - 0.5 * [lindex $::supply $index]}]
        set mb [expr {[lindex $values $index+1] - 0.5 * [lindex $::supply $index+1]}]
        if {($direction eq "rise" && $ma < 0 && $mb >= 0) || ($direction eq "fall" && $ma >= 0 && $mb < 0)} {
            lappend found [expr {$ta + ($tb - $ta) * $ma / ($ma - $mb)}]
        }
    }
    return $found
}

proc opened {line t0 t1} {
    set falls [crossings $line high fall $t0 $t1]
    set rises [crossings $line low rise $t0 $t1]
    if {[llength $falls] == 0 || [llength $rises] == 0} {
        error "switch $line does not open between $t0 and $t1 s"
    }
    return [expr {max([lindex $falls end], [lindex $rises end])}]
}

proc closed {line t0 t1} {
    set rises [crossings $line high rise $t0 $t1]
    set falls [crossings $line low fall $t0 $t1]
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "switch $line does not close between $t0 and $t1 s"
    }
    return [expr {min([lindex $rises 0], [lindex $falls 0])}]
}

# Break-before-make gaps
set gaps {}
foreach {edge t_edge opening closing} $edges {
    set t_end [expr {$t_edge + $edge_window}]
    set t_open [tcl::mathfunc::max {*}[lmap line $opening {opened $line $t_edge $t_end}]]
    set t_close [closed $closing $t_edge $t_end]
    set gap [expr {($t_close - $t_open) * 1e9}]
    lappend gaps $gap
    puts "gap_${edge}_ns = $gap"
}
puts "gap_min_ns = [tcl::mathfunc::min {*}$gaps]"
puts "gap_max_ns = [tcl::mathfunc::max {*}$gaps]"

# Margin of a gate line past half vdd toward closing, linear between points
proc margin {line side index} {
    set value [lindex [set ::${side}($line)] $index]
    set half [expr {0.5 * [lindex $::supply $index]}]
    return [expr {$side eq "high" ? $value - $half : $half - $value}]
}

proc margin_at {line side index fraction} {
    set ma [margin $line $side $index]
    set mb [margin $line $side [expr {$index + 1}]]
    return [expr {$ma + $fraction * ($mb - $ma)}]
}

proc supply_at {index fraction} {
    set sa [lindex $::supply $index]
    set sb [lindex $::supply $index+1]
    return [expr {$sa + $fraction * ($sb - $sa)}]
}

proc not_open {line index fraction} {
    expr {[margin_at $line high $index $fraction] > 0 || [margin_at $line low $index $fraction] > 0}
}

# SLEEP: S0 and S2 closed, S1 open, bias powered down
proc in_sleep {index fraction} {
    foreach {line closing} {s0 1 s1 0 s2 1 pwr 0} {
        foreach side {high low} {
            if {([margin_at $line $side $index $fraction] > 0) != $closing} {
                return 0
            }
        }
    }
    return 1
}

# Splits each step where a gate line crosses half vdd or vdd crosses the
# floor, and calls body with the step, its ends and its middle as fractions
proc each_piece {lines floor t_end body} {
    set count [llength $::times]
    for {set index 0} {$index < $count - 1} {incr index} {
        set ta [lindex $::times $index]
        set tb [lindex $::times $index+1]
        if {$ta >= $t_end} {
            break
        }
        if {$tb == $ta} {
            continue
        }
        set cuts {0.0 1.0}
        set sa [lindex $::supply $index]
        set sb [lindex $::supply $index+1]
        if {($sa < $floor) != ($sb < $floor)} {
            lappend cuts [expr {($floor - $sa) / ($sb - $sa)}]
        }
        foreach line $lines {
            foreach side {high low} {
                set ma [margin $line $side $index]
                set mb [margin $line $side [expr {$index + 1}]]
                if {($ma > 0) != ($mb > 0)} {
                    lappend cuts [expr {$ma / ($ma - $mb)}]
                }
            }
        }
        set cuts [lsort -real $cuts]
        foreach fa [lrange $cuts 0 end-1] fb [lrange $cuts 1 end] {
            if {$fb > $fa} {
                uplevel 1 [list set index $index]
                uplevel 1 [list set span [expr {($fb - $fa) * ($tb - $ta)}]]
                uplevel 1 [list set start $fa]
                uplevel 1 [list set middle [expr {0.5 * ($fa + $fb)}]]
                uplevel 1 $body
            }
        }
    }
}

# S1 and S2 not open at once. The count starts once vdd passes 1.2 V: below
# it the driver is still resolving its power-up state and nothing is held yet.
set overlap 0.0
set overlaps 0
set before 0
each_piece {s1 s2} $count_from_vdd Inf {
    set both [expr {[supply_at $index $middle] >= $count_from_vdd
        && [not_open s1 $index $middle] && [not_open s2 $index $middle]}]
    if {$both} {
        set overlap [expr {$overlap + $span}]
        if {!$before} {
            incr overlaps
        }
    }
    set before $both
}
puts "overlap_ns = [expr {$overlap * 1e9}]"
puts "overlap_count = $overlaps"

# Switch states: 1 with both gates on the closing side, 0 with both on the opening side
proc state {line t} {
    set half [expr {0.5 * [measure::at $::data v(vdd) $t]}]
    set closing [expr {([measure::at $::data v(xafe.$line) $t] > $half) + ([measure::at $::data v(xafe.${line}_b) $t] < $half)}]
    return [expr {$closing / 2.0}]
}

# SLEEP without vddd, and with vddd just before the WAKE edge
set t_novddd [expr {$vddd_rise - 0.1e-6}]
set t_sleep [expr {$wake - 0.1e-6}]
foreach {label t} [list novddd $t_novddd sleep $t_sleep] {
    foreach line {s0 s1 s2} {
        puts "${label}_${line}_closed = [state $line $t]"
    }
    puts "${label}_pwr_on = [state pwr $t]"
}

# vdd at which SLEEP last began before the WAKE edge, so the level from which
# it held through the vddd rise; full vdd when it does not hold there
set held_from ""
each_piece {s0 s1 s2 pwr} 0.0 $t_sleep {
    if {![in_sleep $index $middle]} {
        set held_from ""
    } elseif {$held_from eq ""} {
        set held_from [supply_at $index $start]
    }
}
if {$held_from eq ""} {
    set held_from [measure::at $data v(vdd) $t_sleep]
}
puts "sleep_from_vdd_v = $held_from"

# vdd current over the last 5 us without vddd, while vddd rises, and in SLEEP with it
puts "novddd_vdd_na = [expr {[measure::average $data supply_vdd [expr {$vddd_rise - 5e-6}] $vddd_rise] * 1e9}]"
puts "vddd_rise_vdd_na = [expr {[measure::average $data supply_vdd $vddd_rise $vddd_up] * 1e9}]"
puts "sleep_vdd_na = [expr {[measure::average $data supply_vdd [expr {$wake - 1.5e-6}] $t_sleep] * 1e9}]"
