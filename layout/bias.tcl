# Drawn bias: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

source [file join [file dirname [info script]] draw.tcl]

set gds build/layout/bias.gds

# transistors as in the schematic: kind, W and L (um), unit devices drawn, drain, gate, source;
# a dummy has every terminal on its bulk's supply
array set fet {
    mn1  {n 4    2    1 nb        nb        vss}
    mn2  {n 16   2    4 net3      nb        net4}
    mnc2 {n 8    1    2 pb        nc        net3}
    mp1  {p 8    2    2 net1      pb        vdd}
    mpc1 {p 8    1    2 nb        pc        net1}
    mp2  {p 8    2    2 net2      pb        vdd}
    mpc2 {p 8    1    2 pb        pc        net2}
    mp3  {p 4    2    1 net5      pb        vdd}
    mpc3 {p 4    1    1 nc        pc        net5}
    mnd  {n 1    6    1 nc        nc        vss}
    mn4  {n 2    2    1 pc        nb        vss}
    mpd  {p 1    6    1 pc        pc        vdd}
    ms1  {p 0.3  60   1 vdd       pwr_b     st}
    ms2  {n 1    1    1 st        nb        vss}
    ms3  {n 1    0.5  1 pb        st        nb}
    ms5  {n 1    0.5  1 pc        st        nb}
    ms6  {n 1    0.5  1 pb        st        nc}
    ms4  {n 1    0.5  1 st        pwr_b     vss}
    mcs  {n 16   4    4 st        pwr       st}
    mq1  {n 1    0.5  1 nb        pwr_b     vss}
    mq2  {n 1    0.5  1 nc        pwr_b     vss}
    mq3  {p 1    0.5  1 pb        pwr       vdd}
    mq4  {p 1    0.5  1 pc        pwr       vdd}
    mq5  {p 1    0.5  1 vbp_track pwr       vdd}
    mq6  {n 1    0.5  1 nd        pwr_b     vss}
    mq7  {p 1    0.5  1 pd        pwr       vdd}
    mfp1 {p 48   2    6 net6      pb        vdd}
    mfc1 {p 48   1    6 nd        pc        net6}
    mfn  {n 24   2    6 nd        nd        vss}
    mfn2 {n 24   2    6 net8      nb        vss}
    mfc2 {n 24   1    6 pd        nc        net8}
    mfp  {p 48   2    6 pd        pd        vdd}
    bp   {p 1    0.45 1 pd        byp_b     pbf}
    bpd  {p 0.5  0.45 1 pbf       byp       pbf}
    bn   {n 1    0.45 1 nd        byp       nbf}
    bnd  {n 0.5  0.45 1 nbf       byp_b     nbf}
    kp1  {p 40   2    5 nd        net7      vdd}
    kp2  {p 1    0.45 1 net7      boost_b   pb}
    kp3  {p 0.5  4    1 net7      boost     vdd}
    kn1  {n 20   2    2 pd        net9      vss}
    kt1  {n 20   2    2 vbp_track net9      vss}
    kn2  {n 1    0.45 1 net9      boost     nb}
    kn3  {n 0.5  4    1 net9      boost_b   vss}
    mtu  {p 1    0.45 1 t         pwr       vdd}
    mal  {n 1    1    1 net17     t         vss}
    mah  {p 6    1    1 net17     t         vdd}
    mbl  {n 3    0.5  1 net19     t         vss}
    mbh  {p 0.5  4    1 net19     t         vdd}
    man1 {n 1    0.45 1 boost     pwr_b     vss}
    man2 {n 1    0.45 1 boost     net17     vss}
    map1 {p 2    0.45 1 net18     pwr_b     vdd}
    map2 {p 2    0.45 1 boost     net17     net18}
    mai  {n 1    0.45 1 boost_b   boost     vss}
    maj  {p 2    0.45 1 boost_b   boost     vdd}
    mbn1 {n 1    0.45 1 byp       pwr_b     vss}
    mbn2 {n 1    0.45 1 byp       net19     vss}
    mbp1 {p 2    0.45 1 net20     pwr_b     vdd}
    mbp2 {p 2    0.45 1 byp       net19     net20}
    mbi  {n 1    0.45 1 byp_b     byp       vss}
    mbj  {p 2    0.45 1 byp_b     byp       vdd}
    mo1  {p 8    2    1 net10     pbf       vdd}
    moc1 {p 8    1    1 ibn_in    pc        net10}
    mo2  {p 8    2    1 net11     pbf       vdd}
    moc2 {p 8    1    1 ibn_amp   pc        net11}
    mo3  {p 1.6  2    1 net12     pb        vdd}
    moc3 {p 1.6  1    1 ibn_mem   pc        net12}
    mo4  {n 1.6  2    1 net13     nb        vss}
    moc4 {n 1.6  1    1 ibp_in    nc        net13}
    mo5  {n 8    2    2 net16     nbf       vss}
    moc5 {n 8    1    2 vbp_track nc        net16}
    mo6  {n 4    2    1 net15     nbf       vss}
    moc6 {n 4    1    1 vref      nc        net15}
    mr1  {p 4    2.5  1 dr        vbp_track vdd}
    mrc  {p 10   1    2 vbp_track gr        dr}
    mra  {p 10   1    2 gr        dr        vdd}
    mrl  {n 0.8  2    1 gr        nbf       vss}
    mrs  {p 4    0.45 1 net14     pwr_b     vdd}
    mr2  {p 1.33 2.5  1 vg        vg        net14}
    mpk  {n 1    0.45 1 vref      pwr_b     vss}
    dn   {n 8    2    2 vss       vss       vss}
    dp   {p 8    2    2 vdd       vdd       vdd}
    dpc  {p 8    1    2 vdd       vdd       vdd}
}

# rppd resistors: W and L (um) as in the schematic, segments in series, ends, body
array set resistor {
    r1  {1   76   4  net4  vss  vss}
    rfn {0.5 960  28 nd    nbf  vss}
    rfp {0.5 960  28 pd    pbf  vdd}
    rt  {0.5 1000 28 pwr_b t    vdd}
    r2  {0.5 115  4  vg    vref vdd}
}

# MIM capacitors: side (um), top plate, bottom plate. pbf sets the output mirrors' Vsg and must
# follow vdd through a supply step, so it is cfp's bottom plate over a shielded plane.
array set capacitor {
    cfp {58.5 vdd  pbf}
    cfn {58.5 nbf  vss}
    ct  {45   t    vdd}
    cv  {28.6 vref vdd}
    cvs {14.3 vref vss}
    cr  {10   gr   vss}
}

# device rows from the bottom, PMOS island then NMOS; the k-th use of a name draws its k-th unit.
# The start-up pull-up ms1 sits next to ms2 to ms6, drawn with st on its right-hand terminal: its
# 0.3/60 um charges st, and a long st line delayed every wake by 0.2 us at slow.
set rows {
    {{mo1 mo2 moc1 moc2 mo3 moc3 mr1 mrc mrc mra mra mrs mr2} {mo4 moc4 mo5 mo5 moc5 moc5 mo6 moc6 mrl mpk}}
    {{mq3 mq4 mq5 mq7 ms1} {ms2 ms3 ms5 ms6 ms4 dn mn2 mn2 mn1 mn2 mn2 dn mnc2 mnc2 mn4 mq1 mq2 mq6}}
    {{dp mp1 mp2 mp3 mp2 mp1 dp dpc mpc1 mpc2 mpc3 mpc2 mpc1 dpc mpd} {mfn mfn mfn mfn2 mfn2 mfn2 mfn mfn mfn mfn2 mfn2 mfn2 mfc2 mfc2 mfc2 mfc2 mfc2 mfc2 mnd}}
    {{mfp1 mfp1 mfp1 mfp1 mfp1 mfp1 mfc1 mfc1 mfc1 mfc1 mfc1 mfc1 mfp mfp mfp mfp mfp mfp kp1 kp1 kp1 kp1 kp1} {kn1 kn1 kt1 kt1}}
    {{bp bpd kp2 kp3} {bn bnd kn2 kn3}}
    {{mtu mah mbh map1 map2 maj mbp1 mbp2 mbj} {mal mbl man1 man2 mai mbn1 mbn2 mbi mcs mcs mcs mcs}}
}

# Nets that swing rail to rail after the bypass opens, and the nets that hold the bias
# through the filters' 3.4 us: no line of one runs beside a line of the other. The wake logic
# has its own row, so its inner nets share no channel with the bias.
set noisy {t net17 net18 net19 net20 byp byp_b boost boost_b pwr pwr_b}
set quiet {pb nb pc nc pd nd pbf nbf vref vg gr dr vbp_track st net4 ibn_in ibn_amp ibn_mem ibp_in}

proc class {net} {
    global noisy quiet
    if {$net in $noisy} {
        return noisy
    }
    return [expr {$net in $quiet ? "quiet" : "other"}]
}

# resistors in a row above the devices, their ends led down to a channel
set resistors {rfp rt rfn r1 r2}

# capacitors in rows from the top edge down, over the resistors and devices
set capacitor_rows {
    {cfp cfn}
    {ct cv cvs cr}
}

set ports {vdd vss pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track}

set gap 1.0
set left 0.0

proc unit {name} {
    global fet
    lassign $fet($name) kind w l units
    return [list $kind [expr {double($w) / $units}] $l]
}

# gate contact above the channel where the gate is long and wide enough for three lines,
# else below it, as for the switches
proc gate_up {name} {
    lassign [unit $name] - w l
    return [expr {$l >= 1 && $w >= 2}]
}

proc moveto {inst x y} {
    select cell $inst
    move to ${x}um ${y}um
    select clear
}

proc lift {inst dy} {
    lassign [bbox $inst] x1 y1
    moveto $inst $x1 [expr {$y1 + $dy}]
}

# each terminal of a placed unit with the channel it is led to
proc unit_terminals {index inst} {
    global fet
    set name [regsub {_\d+$} $inst {}]
    lassign $fet($name) - - - - drain gate source
    set channel $index.above
    set gate_channel [expr {[gate_up $name] ? "$index.above" : "$index.below"}]
    return [list D $drain@$channel G $gate@$gate_channel S $source@$channel]
}

# A row is placed apart at 1000 um per index and lowered once its channels are packed. The
# p-tap ring runs 2.7 um round its units and the n-tap ring 0.5 um round its PMOS.
proc place_row {index pmos nmos} {
    global gap left used row
    set x [expr {$left + 2.7}]
    set y [expr {1000.0 * $index}]
    set insts {}
    set island {}
    foreach side {p n} names [list $pmos $nmos] {
        foreach name $names {
            set k [incr used($name)]
            lassign [unit $name] kind w l
            set inst ${name}_$k
            if {[gate_up $name]} {
                set contacts {topc 1 botc 0}
            } else {
                set contacts {topc 0 botc 1}
            }
            set x [expr {[device $inst sg13_hv_${kind}mos $x $y w $w l $l nf 1 {*}$contacts] + $gap}]
            lappend insts $inst
            if {$side eq "p"} {
                lappend island $inst
            }
        }
        if {$side eq "p" && [llength $names]} {
            set x [expr {$x + 4.0}]
        }
    }
    set row($index) [list $insts $island]

    set ends {}
    foreach inst $insts {
        foreach {label key} [unit_terminals $index $inst] {
            lappend ends $key [lindex [pin $inst $label] 0]
        }
    }
    lappend ends vss@$index.above [expr {[lindex [extent $insts] 0] - 2.7}]
    if {[llength $island]} {
        lappend ends vdd@$index.above [expr {[lindex [extent $island] 0] - 0.5}]
    }
    return $ends
}

# the row lowered to its height; returns the top of its ring
proc lower_row {index ydevice} {
    global row
    lassign $row($index) insts
    foreach inst $insts {
        lift $inst [expr {$ydevice - 1000.0 * $index}]
    }
    return [expr {[lindex [extent $insts] 3] + 2.7}]
}

# rings, wells and every terminal led to its track
proc draw_row {index} {
    global row
    lassign $row($index) insts island
    foreach inst $insts {
        if {![gate_up [regsub {_\d+$} $inst {}]]} {
            widen $inst
        }
    }
    set pring [grow [extent $insts] 2.7]
    ring hvpsd hvpsc {*}$pring
    tie_ring $pring vss@$index.above
    if {[llength $island]} {
        set around [extent $island]
        rect nwell {*}[grow $around 1.5]
        set nring [grow $around 0.5]
        ring hvnsd hvnsc {*}$nring
        tie_ring $nring vdd@$index.above
    }
    foreach inst $insts {
        foreach {label key} [unit_terminals $index $inst] {
            stub $inst $label $key
        }
    }
}

# series segments shortened for the extra contacts: each joint adds two heads of 35 ohm um
# (rzspec over W) to a run of rsh 260 ohm per square, so a segment loses their worth in length,
# at most 0.8% of it, which keeps the summed length within LVS's 1%
proc segment_length {name} {
    global resistor
    lassign $resistor($name) w l n
    set head [expr {35.0 * ($w + 0.006) / (260.0 * $w)}]
    set length [expr {double($l) / $n}]
    set cut [expr {min(2 * $head * ($n - 1) / $n, 0.008 * $length)}]
    return [expr {round(($length - $cut) * 100) / 100.0}]
}

# rppd segments side by side between a dummy at each end, joined top and bottom in turn
# so that both ends come out at the bottom, inside a tap ring on the body's supply
proc place_resistor {name x y channel} {
    global resistor
    lassign $resistor($name) w - n first second body
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l [segment_length $name] nx [expr {$n + 2}] bar 0 guard 0
    moveto $name [expr {$x + 2.7}] $y
    set body_box [bbox $name]
    set outer [grow $body_box [expr {$body eq "vdd" ? 2.5 : 1.7}]]
    set ends [list $first@$channel [lindex [pin $name R2_1] 0] $second@$channel [lindex [pin $name R2_$n] 0]]
    lappend ends $body@$channel [expr {[lindex $body_box 0] - 1.5}]
    return [list [lindex $outer 2] $ends]
}

proc draw_resistor {name y channel} {
    global resistor
    lassign $resistor($name) w - n first second body
    set segments [expr {$n + 2}]
    lift $name [expr {$y + 2.7 - [lindex [bbox $name] 1]}]
    set body_box [bbox $name]
    set around [grow $body_box 1.5]
    if {$body eq "vdd"} {
        rect nwell {*}[grow $body_box 2.5]
        ring hvnsd hvnsc {*}$around
    } else {
        ring hvpsd hvpsc {*}$around
    }
    tie_ring $around $body@$channel

    # the generator's Metal2 on a 0.5 um head is under the minimum area (M2.d)
    for {set k 0} {$k < $segments} {incr k} {
        foreach {head side} {R1 1 R2 -1} {
            lassign [pin $name ${head}_$k] xh yh
            set middle [expr {$yh + 0.01 * $side}]
            rect m2 [expr {$xh - 0.18}] [expr {$middle - 0.235}] [expr {$xh + 0.18}] [expr {$middle + 0.235}]
        }
    }

    # dummies: both heads on the ring
    foreach k [list 0 [expr {$segments - 1}]] {
        lassign [pin $name R1_$k] xd ytop
        lassign [pin $name R2_$k] - ybottom
        vwire m1 $xd $ytop [lindex $around 3]
        vwire m1 $xd $ybottom [lindex $around 1]
    }

    for {set k 1} {$k < $n} {incr k} {
        set head [expr {$k % 2 ? "R1" : "R2"}]
        lassign [pin $name ${head}_$k] x1 yhead
        lassign [pin $name ${head}_[expr {$k + 1}]] x2
        rect m1 $x1 [expr {$yhead - 0.145}] $x2 [expr {$yhead + 0.1}]
    }
    stub $name R2_1 $first@$channel
    stub $name R2_$n $second@$channel
}

# Metal4 spines, one column each: a spine joins every track of its net, takes a port down
# to the bottom edge and reaches up to a capacitor plate. A noisy and a quiet spine keep two
# free columns between them.
array set columns {}
proc column {x net} {
    global columns pitch
    set own [class $net]
    set column [expr {int(ceil($x / $pitch - 1e-9))}]
    while {1} {
        set free [expr {![info exists columns($column)]}]
        for {set k -2} {$free && $k <= 2} {incr k} {
            set near [expr {$column + $k}]
            if {[info exists columns($near)] && [lsort [list $own $columns($near)]] eq {noisy quiet}} {
                set free 0
            }
        }
        if {$free} {
            break
        }
        incr column
    }
    set columns($column) $own
    return [expr {$column * $pitch}]
}

# The most sensitive spine runs between two vdd lines, one column away on each side, from its
# lowest track to the plane under its capacitor, tied to every vdd track they cross: its
# fringe then ends on vdd, not on the substrate.
set guarded {pbf}
set guards {}
proc guard {net x} {
    global columns pitch guards
    set column [expr {int(round($x / $pitch))}]
    foreach side {-1 1} {
        if {[info exists columns([expr {$column + $side}])]} {
            error "the guard of $net at $x um finds its column taken"
        }
        set columns([expr {$column + $side}]) other
    }
    lappend guards [list $net $x]
}

# a plate taken down to its spine at x: the top plate through TopVia1 onto a Metal5 island
# below the bottom plate's edge, the bottom plate straight onto Metal4
proc plate {x y kind} {
    if {$kind eq "top"} {
        rect m6 [expr {$x - 0.82}] [expr {$y - 2.6}] [expr {$x + 0.82}] [expr {$y + 3.0}]
        via $x [expr {$y - 1.8}] 4 6
        return [expr {$y - 1.8}]
    }
    rect m5 [expr {$x - 0.5}] [expr {$y - 1.5}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    via $x [expr {$y - 1.0}] 4 5
    return [expr {$y - 1.0}]
}

# Tracks of a channel share a line where their spans are 1.6 um apart, left edge first; every
# stub comes from one side, so no order between lines is needed. Noisy nets take lines of
# their own after the others, one empty line apart. Returns the number of lines.
proc pack {channel} {
    global span line
    set keys [lsort -command {apply {{a b} {
        global span
        expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}
    }}} [array names span *@$channel]]
    set calm {}
    set loud {}
    foreach key $keys {
        if {[class [lindex [split $key @] 0]] eq "noisy"} {
            lappend loud $key
        } else {
            lappend calm $key
        }
    }
    set lines [pack_lines $calm 0]
    if {[llength $loud]} {
        set lines [pack_lines $loud [expr {$lines ? $lines + 1 : 0}]]
    }
    return $lines
}

# first-fit lines for keys sorted by left edge, numbered from first; returns the next free line
proc pack_lines {keys first} {
    global span line
    set ends {}
    foreach key $keys {
        lassign $span($key) x1 x2
        set line($key) -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {$x1 >= [lindex $ends $k] + 1.6} {
                set line($key) $k
                lset ends $k $x2
                break
            }
        }
        if {$line($key) < 0} {
            set line($key) [llength $ends]
            lappend ends $x2
        }
        incr line($key) $first
    }
    return [expr {$first + [llength $ends]}]
}

proc lay_tracks {channel y} {
    global line pitch
    foreach key [array names line *@$channel] {
        track $key [expr {$y + $line($key) * $pitch}]
    }
}

cellname create bias
load bias
box 0 0 0 0

# placement across; every end a track will reach, by channel
array set ends {}
set index 0
foreach pair $rows {
    foreach {key x} [place_row [incr index] {*}$pair] {
        lappend ends($key) $x
    }
}
foreach name [array names fet] {
    set units [lindex $fet($name) 3]
    set drawn [expr {[info exists used($name)] ? $used($name) : 0}]
    if {$drawn != $units} {
        error "$name has $units units in the table and $drawn in the rows"
    }
}
set resistor_index [incr index]
set x $left
foreach name $resistors {
    lassign [place_resistor $name $x [expr {1000.0 * $resistor_index}] $resistor_index.resistors] x found
    set x [expr {$x + 3.0}]
    foreach {key xend} $found {
        lappend ends($key) $xend
    }
}

# capacitors placed across now, lifted to the top edge later; their plates take the first columns
set plates {}
set yapart [expr {1000.0 * ($resistor_index + 1)}]
foreach names $capacitor_rows {
    set x $left
    foreach name $names {
        lassign $capacitor($name) side top bottom
        lassign [mim $name $x $yapart $side $side] x1 - x2
        set xtop [column [expr {$x1 + 3.0}] $top]
        set xbottom [column [expr {$xtop + 2.2}] $bottom]
        lappend plates [list $name $top $xtop top] [list $name $bottom $xbottom bottom]
        set plate_columns($name) [list $xtop $xbottom]
        if {$bottom in $guarded} {
            guard $bottom $xbottom
        }
        set x [expr {$x2 + 3.0}]
    }
    set yapart [expr {$yapart + 1000.0}]
}

# spines: the plates' own, then one for every other net in two channels or on a port
array set keys {}
foreach key [array names ends] {
    lappend keys([lindex [split $key @] 0]) $key
}
set spines {}
foreach plate $plates {
    lassign $plate - net x
    lappend spines [list $net $x]
}
foreach net [lsort [array names keys]] {
    if {[lsearch -index 0 $spines $net] >= 0 || ([llength $keys($net)] < 2 && $net ni $ports)} {
        continue
    }
    set xs {}
    foreach key $keys($net) {
        lappend xs {*}$ends($key)
    }
    lappend spines [list $net [column [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] $net]]
}
foreach spine $spines {
    lassign $spine net x
    foreach key $keys($net) {
        lappend ends($key) $x
    }
}
foreach key [array names ends] {
    set xs [lsort -real $ends($key)]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
}

# heights, bottom up: below channel, ring, row, ring, above channel
set y 0.0
for {set index 1} {$index < $resistor_index} {incr index} {
    set lines [pack $index.below]
    if {$lines} {
        lay_tracks $index.below $y
        set y [expr {$y + ($lines - 1) * $pitch + 1.6}]
    }
    set ring_top [lower_row $index [expr {$y + 2.7}]]
    set lines [pack $index.above]
    lay_tracks $index.above [expr {$ring_top + 1.6}]
    draw_row $index
    set y [expr {$ring_top + 1.6 + ($lines - 1) * $pitch + 1.6}]
}
set lines [pack $resistor_index.resistors]
lay_tracks $resistor_index.resistors $y
set y [expr {$y + ($lines - 1) * $pitch + 1.6}]
set top_edge $y
foreach name $resistors {
    draw_resistor $name $y $resistor_index.resistors
    set top_edge [expr {max($top_edge, [lindex [bbox $name] 3])}]
}

# Capacitors hung from the top edge, row under row. A row with a shielded capacitor is raised
# until that capacitor clears the resistors' channel, so that its Metal4 plane lies over the
# resistors alone, where no spine runs.
proc shielded {name} {
    global capacitor
    return [expr {[class [lindex $capacitor($name) 2]] eq "quiet"}]
}
set cap_floor [expr {$y + 2.0}]
set ytop $top_edge
foreach names $capacitor_rows {
    foreach name $names {
        if {[shielded $name]} {
            lassign [bbox $name] x1 y1 x2 y2
            set ytop [expr {max($ytop, $cap_floor + $y2 - $y1)}]
        }
    }
    set ynext $ytop
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        moveto $name $x1 [expr {$ytop - ($y2 - $y1)}]
        set ynext [expr {min($ynext, $ytop - ($y2 - $y1) - 4.0)}]
    }
    set ytop $ynext
}
set reach_up {}
foreach plate $plates {
    lassign $plate name net x kind
    lappend reach_up [plate $x [lindex [bbox $name] 1] $kind]
}
foreach name [array names capacitor] {
    if {[shielded $name]} {
        shield_bottom_plate $name {*}$plate_columns($name)
    }
}

select top cell
lassign [box values] - bottom_edge
set bottom_edge [expr {$bottom_edge - 1.0}]
set labelled {}
foreach spine $spines {
    lassign $spine net x
    set ys {}
    set k [lsearch -index 2 -real $plates $x]
    if {$k >= 0} {
        lappend ys [lindex $reach_up $k]
    }
    foreach key $keys($net) {
        set ytrack [lindex $tracks($key) 0]
        via $x $ytrack 3 4
        reach $key $x
        lappend ys $ytrack
    }
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    if {$net in $ports && $net ni $labelled} {
        set low $bottom_edge
        label_on m4 $x [expr {$bottom_edge + 0.1}] $net
        lappend labelled $net
    }
    vwire m4 $x $low [lindex $ys end]
    set reach($net) [list $low [lindex $ys end]]
}
foreach entry $guards {
    lassign $entry net x
    lassign $reach($net) low high
    set high [expr {$high + 0.7}]
    foreach xg [list [expr {$x - $pitch}] [expr {$x + $pitch}]] {
        foreach key [array names tracks vdd@*] {
            lassign $tracks($key) ytrack xs
            set xs [lsort -real $xs]
            if {$ytrack > $low && $ytrack < $high && $xg > [lindex $xs 0] && $xg < [lindex $xs end]} {
                via $xg $ytrack 3 4
            }
        }
        vwire m4 $xg $low $high
    }
}

draw_tracks {}
write_layout $gds
quit -noprompt
