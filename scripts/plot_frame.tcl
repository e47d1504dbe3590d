# PNG of one frame: out against vref, and the phases, from the frame bench's data file
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_frame.tcl frame.dat frame.png"
    exit 2
}
lassign $argv data png

set channel [open $data]
set header [gets $channel]
close $channel
set names [regexp -all -inline {\S+} $header]

proc column {name} {
    set index [lsearch -exact $::names $name]
    if {$index < 0} {
        puts stderr "$::data has no column $name"
        exit 1
    }
    return [expr {$index + 1}]
}

set script [string map [list @DATA@ $data @PNG@ $png \
    @OUT@ [column v(out)] @VREF@ [column v(vref)] @PWR@ [column v(xtop.pwr_on)] \
    @SAMPLE@ [column v(xtop.sample)] @HOLD@ [column v(xtop.hold)] @VALID@ [column v(valid)]] {
set terminal pngcairo size 900,600 font "sans,10" noenhanced
set output "@PNG@"
set multiplot layout 2,1
set xlabel "time (us)"
set ylabel "V"
set grid
set title "out and vref, 10 uA dark and 10 uA signal"
plot "@DATA@" every ::1 using ($1*1e6):@OUT@ with lines title "out", \
     "" every ::1 using ($1*1e6):@VREF@ with lines title "vref"
set title "sequencer outputs (vddd)"
set yrange [-0.8:5.6]
set ytics ("pwr_on" 4.5, "sample" 3, "hold" 1.5, "valid" 0)
plot "@DATA@" every ::1 using ($1*1e6):(column(@PWR@)+4) with lines title "", \
     "" every ::1 using ($1*1e6):(column(@SAMPLE@)+2.5) with lines title "", \
     "" every ::1 using ($1*1e6):(column(@HOLD@)+1) with lines title "", \
     "" every ::1 using ($1*1e6):(column(@VALID@)-0.5) with lines title ""
unset multiplot
}]

if {[catch {exec gnuplot << $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
