# Drawing helpers shared by the layout scripts; every length in um

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack from metal lo to metal hi; even metals run vertically, odd ones horizontally,
# so each pad is as wide as its wire across it; TopVia1 lands on a 1 um Metal5 island
proc pad {k x y} {
    if {$k % 2} {
        rect m$k [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    } else {
        rect m$k [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
}

proc via {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k < 5} {
            pad $k $x $y
            pad [expr {$k + 1}] $x $y
            square via$k $x $y 0.2
        } else {
            square m5 $x $y 1.0
            square m6 $x $y 1.64
            square via5 $x $y 0.62
        }
    }
}

# tap ring on the centre line x1 y1 x2 y2: 0.4 um diffusion, one row of contacts, Metal1
proc ring {diff contact x1 y1 x2 y2} {
    foreach {layer h} [list $diff 0.2 m1 0.13 $contact 0.08] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc pin {inst label} {
    findlabel $inst/$label
    return [lrange [box values] 0 1]
}

# a kit device with its lower left corner at x y; returns its right edge
proc device {inst generator x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $inst {*}$args guard 0 viagate 0
    select cell $inst
    move to ${x}um ${y}um
    select clear
    return [lindex [bbox $inst] 2]
}

proc nmos {inst x y sizes args} {
    return [device $inst sg13_hv_nmos $x $y {*}$sizes nf 1 {*}$args]
}

proc pmos {inst x y sizes args} {
    return [device $inst sg13_hv_pmos $x $y {*}$sizes nf 1 {*}$args]
}

# channel tracks: one horizontal Metal3 line per net, reached by Metal2 stubs
set pitch 0.9
proc track {net y} {
    global tracks
    set tracks($net) [list $y {}]
}

proc reach {net x} {
    global tracks
    lset tracks($net) 1 [concat [lindex $tracks($net) 1] $x]
}

# a Metal2 stub from a terminal to its net's track; a gate gets a Via1 on Metal1 drawn out
# past its contact, since the contact's own Metal1 is too short to enclose the cut
proc gate_via {x y direction} {
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.45 * $direction}]
    set y [expr {$y + 0.25 * $direction}]
    square via1 $x $y 0.2
    return $y
}

proc stub {inst label net} {
    global tracks
    lassign [pin $inst $label] x y
    set ytrack [lindex $tracks($net) 0]
    set direction [expr {$ytrack > $y ? 1 : -1}]
    if {[string match G* $label]} {
        set y [gate_via $x $y $direction]
    }
    vwire m2 $x [expr {$y - 0.05 * $direction}] $ytrack
    via $x $ytrack 2 3
    reach $net $x
}

# short devices: Metal1 for the minimum area of small contacts
proc widen {inst} {
    foreach label {D S} {
        lassign [pin $inst $label] x y
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.45}]
    }
}

# a capacitor's plates taken down to the tracks on Metal4: top plate at xtop, bottom at xbottom
proc plates {inst top bottom xtop xbottom} {
    global tracks
    set y [lindex [bbox $inst] 1]
    rect m6 [expr {$xtop - 0.82}] [expr {$y - 2.6}] [expr {$xtop + 0.82}] [expr {$y + 3.0}]
    via $xtop [expr {$y - 1.8}] 4 6
    vwire m4 $xtop [expr {$y - 1.8}] [lindex $tracks($top) 0]
    via $xtop [lindex $tracks($top) 0] 3 4
    reach $top $xtop
    rect m5 [expr {$xbottom - 0.5}] [expr {$y - 1.5}] [expr {$xbottom + 0.5}] [expr {$y + 0.3}]
    via $xbottom [expr {$y - 1.0}] 4 5
    vwire m4 $xbottom [expr {$y - 1.0}] [lindex $tracks($bottom) 0]
    via $xbottom [lindex $tracks($bottom) 0] 3 4
    reach $bottom $xbottom
}

proc extent {insts} {
    lassign [bbox [lindex $insts 0]] x1 y1 x2 y2
    foreach inst $insts {
        lassign [bbox $inst] a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc label_on {layer x y text} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# a cmim with its lower left corner at x y; Magic's generator stops a cmim at 30 um,
# though the deck allows 5625 um2 (MIM.g), so its limit is lifted
proc mim {inst x y w l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $inst w $w l $l wmax $w lmax $l
    select cell $inst
    move to ${x}um ${y}um
    select clear
    return [bbox $inst]
}

# a tap ring's tie to its net's track, on the ring's left side, near the track
proc tie_ring {around net} {
    global tracks
    lassign $around rx bottom - top
    set ytrack [lindex $tracks($net) 0]
    set direction [expr {$ytrack > $top ? 1 : -1}]
    set ry [expr {$direction > 0 ? $top - 1.0 : $bottom + 1.0}]
    rect m1 [expr {$rx - 0.13}] [expr {$ry - 0.3}] [expr {$rx + 0.13}] [expr {$ry + 0.3}]
    square via1 $rx $ry 0.2
    vwire m2 $rx [expr {$ry - 0.2 * $direction}] $ytrack
    via $rx $ytrack 2 3
    reach $net $rx
}

# every track from its first stub to its last; named tracks get their net's label
proc draw_tracks {{labelled *}} {
    global tracks
    foreach key [array names tracks] {
        lassign $tracks($key) y xs
        set xs [lsort -real $xs]
        hwire m3 $y [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
        if {$labelled eq "*" || $key in $labelled} {
            label_on m3 [expr {[lindex $xs 0] - 0.4}] $y [lindex [split $key @] 0]
        }
    }
}

# A capacitor whose bottom plate holds a quiet node: a Metal4 plane under it and a Metal5 ring
# round it, both tied to the top plate's line at xtop, so the bottom plate couples almost
# nothing to the substrate. Magic counts a top plate's TopMetal1 area to the substrate, so the
# quiet node goes on the bottom plate. The plane is a comb of 12 um teeth, under Metal4's
# 30 um width limit without slits; the ring opens round the bottom plate's lead at xbottom.
proc shield_bottom_plate {inst xtop xbottom} {
    lassign [bbox $inst] x1 y1 x2 y2
    rect m4 [expr {$x1 - 4.0}] [expr {$y1 - 0.3}] [expr {$x2 + 2.5}] [expr {$y1 + 0.7}]
    for {set left [expr {$x1 - 4.0}]} {$left < $x2 + 2.5} {set left [expr {$left + 12.6}]} {
        rect m4 $left [expr {$y1 - 0.3}] [expr {min($left + 12.0, $x2 + 2.5)}] [expr {$y2 + 4.0}]
    }
    vwire m4 $xtop [expr {$y1 - 1.8}] [expr {$y1 - 0.3}]
    rect m5 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x1 - 0.6}] [expr {$y2 + 2.0}]
    rect m5 [expr {$x2 + 0.6}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
    rect m5 [expr {$x1 - 2.0}] [expr {$y2 + 0.6}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]
    rect m5 [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$xbottom - 1.1}] [expr {$y1 - 0.6}]
    rect m5 [expr {$xbottom + 1.1}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y1 - 0.6}]
}

proc write_layout {gds} {
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
    puts "wrote $gds"
}
