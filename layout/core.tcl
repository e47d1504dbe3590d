# Drawn core: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# device sizes (um), as in the schematics
array set size {
    m1   {w 4    l 2.5}
    m2   {w 10   l 1}
    ma   {w 10   l 1}
    md   {w 2    l 4}
    ml   {w 2    l 4}
    s0p  {w 4    l 0.45}
    s1n  {w 0.6  l 0.45}
    s1p  {w 0.3  l 0.45}
    s2n  {w 2    l 0.45}
    s2p  {w 4    l 0.45}
    mdn  {w 4    l 4}
    mb0  {w 4    l 4}
    mdp  {w 2    l 4}
    mlb  {w 2    l 4}
    mbst {w 4    l 1}
    mc   {w 20   l 1}
    mcl  {w 2    l 0.5}
    mcb  {w 1    l 0.5}
    ch   {w 36.5 l 36.5}
    cc   {w 10   l 10}
    cb   {w 20   l 20}
    cf   {w 58   l 58}
}

set gds build/layout/core.gds

source [file join [file dirname [info script]] draw.tcl]

cellname create core
load core
box 0 0 0 0

# memory row: PMOS island, then the S1 pair about its axis, then the NMOS; switches and
# clamps have their gate contact below only, so their drain and source lines leave upwards
set gap 1.0
set x 0
foreach {inst key} {ma ma m2 m2 m1 m1} {
    set x [expr {[pmos $inst $x 0 $size($key)] + $gap}]
}
foreach inst {s0p s2p s1p} {
    set x [expr {[pmos $inst $x 0 $size($inst) topc 0] + $gap}]
}
set memory_pmos_right [lindex [bbox s1p] 2]

# S1 mirrored about g: NMOS gate as far right of the axis as the PMOS gate is left of it
lassign [pin s1p G] s1p_gx s1_gy
set axis [expr {$memory_pmos_right + 2.0}]
nmos s1n $axis 0 $size(s1n) topc 0
lassign [pin s1n G] gx gy
set b [bbox s1n]
select cell s1n
move to [expr {[lindex $b 0] + 2 * $axis - $s1p_gx - $gx}]um [expr {[lindex $b 1] + $s1_gy - $gy}]um
select clear
set x [expr {[lindex [bbox s1n] 2] + $gap}]
set x [expr {[nmos s2n $x 0 $size(s2n) topc 0] + $gap}]
foreach inst {md ml} {
    set x [expr {[nmos $inst $x 0 $size($inst)] + $gap}]
}
set memory_right [expr {$x - $gap}]
foreach inst {s2p s0p s1p s1n s2n} {
    widen $inst
}

# input row: PMOS island, the I_B0 mirror between dummies, booster, cascode, clamps
set input_left [expr {$memory_right + 8}]
set x $input_left
foreach {inst key} {mdp mdp mlb mlb} {
    set x [expr {[pmos $inst $x 0 $size($key)] + $gap}]
}
set x [expr {$x + 4.0}]
foreach {inst key} {dummy1 mb0 mb0a mb0 mdn mdn mb0b mb0 dummy2 mb0} {
    set x [expr {[nmos $inst $x 0 $size($key)] + $gap}]
}
foreach inst {mbst mc} {
    set x [expr {[nmos $inst $x 0 $size($inst)] + $gap}]
}
foreach inst {mcl mcb} {
    set x [expr {[nmos $inst $x 0 $size($inst) topc 0] + $gap}]
    widen $inst
}

# wells and guard rings: an n-tap ring in each PMOS island, a p-tap ring round each group
set nrings {}
foreach island {{ma m2 m1 s0p s2p s1p} {mdp mlb}} {
    set around [extent $island]
    rect nwell {*}[grow $around 1.5]
    ring hvnsd hvnsc {*}[grow $around 0.5]
    lappend nrings [grow $around 0.5]
}
set prings {}
foreach group {
    {ma m2 m1 s0p s2p s1p s1n s2n md ml}
    {mdp mlb dummy1 mb0a mdn mb0b dummy2 mbst mc mcl mcb}
} {
    set around [grow [extent $group] 2.7]
    ring hvpsd hvpsc {*}$around
    lappend prings $around
}
set ring_top [expr {max([lindex $prings 0 3], [lindex $prings 1 3])}]
set row_top [lindex [extent {s1p s2p s1n s2n}] 3]
set ring_bottom [expr {min([lindex $prings 0 1], [lindex $prings 1 1])}]

# top channel, nearest the devices first; g lies between lines that follow vdd, away from x
set y [expr {$ring_top + 1.6}]
foreach net {x vss vdd g d1 gc y vbp_track ibn_mem in bo ibn_in ibp_in} {
    track $net $y
    set y [expr {$y + $pitch}]
}
set channel_top [expr {$y - $pitch}]

# bottom channel: switch and clamp gates only
set branch [expr {$ring_bottom - 1.2}]
set y [expr {$branch - 1.4}]
foreach net {s0_b s2 s2_b pwr_b} {
    track $net $y
    set y [expr {$y - $pitch}]
}
set bottom_edge [expr {$y - 0.6}]

# memory and amplifier
foreach {inst terminals} {
    ma  {D gc G d1 S vdd}
    m2  {D x G gc S d1}
    m1  {D d1 G g S vdd}
    s0p {D vbp_track G s0_b S g}
    s2p {D y G s2_b S x}
    s1p {S g}
    s1n {D g}
    s2n {D x G s2 S y}
    md  {D ibn_mem G ibn_mem S vss}
    ml  {D gc G ibn_mem S vss}
} {
    foreach {label net} $terminals {
        stub $inst $label $net
    }
}

# S1 reaches x through S2's stubs, so no x line runs beside its g line
foreach {inst label neighbour side} {s1p D s2p S s1n S s2n D} {
    lassign [pin $inst $label] x1 y1
    lassign [pin $neighbour $side] x2 y2
    set y [expr {$row_top + 0.6}]
    vwire m2 $x1 [expr {$y1 - 0.05}] $y
    via $x1 $y 2 3
    via $x2 $y 2 3
    hwire m3 $y $x1 $x2
}

# S1 gates: one s1/s1_b pair on Metal4 up the axis, equal branches to each gate
set half 0.45
foreach {inst side} {s1p -1 s1n 1} {
    lassign [pin $inst G] gx gy
    set gy [gate_via $gx $gy -1]
    vwire m2 $gx $gy $branch
    via $gx $branch 2 3
    set xpair [expr {$axis + $side * $half}]
    hwire m3 $branch $gx $xpair
    via $xpair $branch 3 4
    vwire m4 $xpair $branch $bottom_edge
}
label_on m4 [expr {$axis - $half}] $bottom_edge s1_b
label_on m4 [expr {$axis + $half}] $bottom_edge s1

# input stage; the dummies are tied to vss whole, so LVS drops them
foreach {inst terminals} {
    mdp    {D ibp_in G ibp_in S vdd}
    mlb    {D bo G ibp_in S vdd}
    dummy1 {D vss G vss S vss}
    mb0a   {D in G ibn_in S vss}
    mdn    {D ibn_in G ibn_in S vss}
    mb0b   {D in G ibn_in S vss}
    dummy2 {D vss G vss S vss}
    mbst   {D bo G in S vss}
    mc     {D x G bo S in}
    mcl    {D in G pwr_b S vss}
    mcb    {D bo G pwr_b S vss}
} {
    foreach {label net} $terminals {
        stub $inst $label $net
    }
}

# ring ties, on a ring's left side, clear of the device lines
foreach {rings net} [list $nrings vdd $prings vss] {
    foreach around $rings {
        tie_ring $around $net
    }
}

# vdd shield on Metal1 under g: along its line, tied through the memory's n-ring tie, and
# under each PMOS stub from above its device up to that line, broken only where it crosses
# the p-ring. The g wiring would otherwise couple several fF to the substrate, and a vdd step
# in HOLD then moves the held Vsg.
lassign $tracks(vdd) y_vdd
lassign $tracks(g) y_g
set x_tie [lindex $nrings 0 0]
set x_end [expr {[tcl::mathfunc::max {*}[lindex $tracks(g) 1]] + 1.0}]
rect m1 [expr {$x_tie - 0.4}] [expr {$y_vdd - 0.15}] $x_end [expr {$y_g + 0.6}]
via $x_tie $y_vdd 1 2
set p_ring_top [lindex $prings 0 3]
foreach {inst label} {m1 G s0p S s1p S} {
    lassign [pin $inst $label] x y
    set above [expr {max([lindex [bbox $inst] 3], $y + 0.45) + 0.3}]
    rect m1 [expr {$x - 0.4}] $above [expr {$x + 0.4}] [expr {$p_ring_top - 0.45}]
    rect m1 [expr {$x - 0.4}] [expr {$p_ring_top + 0.45}] [expr {$x + 0.4}] $y_vdd
}

# capacitors above the channel: top plates on TopMetal1, bottom plates on Metal5
set cap_bottom [expr {$channel_top + 4.0}]
set x 0
foreach {inst top bottom} {ch vdd g cc gc vss cb bo vss cf ibn_in vss} {
    lassign $size($inst) - w - l
    lassign [mim $inst $x $cap_bottom $w $l] x1 - x2
    plates $inst $top $bottom [expr {$x1 + 3.0}] [expr {$x1 + 0.8}]
    set x [expr {$x2 + 3.0}]
}

# The hold capacitor's bottom plate is g, shielded: with g on the top plate the extraction
# gives it about 7 fF to vss
lassign [bbox ch] x1
shield_bottom_plate ch [expr {$x1 + 3.0}] [expr {$x1 + 0.8}]

# tracks span their stubs; every port and probed net labelled on its track
draw_tracks
write_layout $gds
quit -noprompt
