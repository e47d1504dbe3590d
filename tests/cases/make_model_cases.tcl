# Generates the model_* cases in this folder for tests/model_test.tcl: transistor waveforms
# of the track and 63-cycle hold runs, a core fixture left in WAKE, and model printouts

set here [file dirname [file normalize [info script]]]

proc rows {names rows} {
    set text " [join [lmap name $names {format %-15s $name}] { }]\n"
    foreach row $rows {
        append text "[join [lmap value $row {format {% .8e} $value}] { }]\n"
    }
    return $text
}

# out - vref rises by 1 mV each 0.1 us round the read at 11 us, and vref moves with it
set track_known [rows {time v(out) v(vref)} {
    {0 0 0} {10.9e-6 2.0805 1.5515} {11.0e-6 2.0820 1.5520} {11.1e-6 2.0835 1.5525}}]
set track_swapped [rows {time v(out) v(vref)} {
    {0 0 0} {10.9e-6 2.0817 1.5515} {11.0e-6 2.0832 1.5520} {11.1e-6 2.0847 1.5525}}]

# out - vref moves by 0.3 mV each 0.1 us round the read at 39.5 us
set hold63_known [rows {time v(out) v(vref)} {
    {0 0 0} {39.4e-6 1.5500 1.5510} {39.5e-6 1.5503 1.5510} {39.6e-6 1.5506 1.5510}}]
set hold63_swapped [rows {time v(out) v(vref)} {
    {0 0 0} {39.4e-6 1.5502 1.5510} {39.5e-6 1.5505 1.5510} {39.6e-6 1.5508 1.5510}}]

# I_B0 - I_track still settling up to 10 us, then 750 to 764 nA over the last microsecond
set fixture [rows {time i(vy) v(vref) v(y)} {
    {0 0 0 0} {1e-6 0 0 0} {2e-6 -10.8e-6 1.9 1.9} {5e-6 -2e-6 1.6 1.6} {9.9e-6 -500e-9 1.55 1.55}
    {10e-6 -750e-9 1.55 1.55} {11e-6 -764e-9 1.55 1.55} {11.1e-6 -764e-9 1.55 1.55}}]

set cases [dict create \
    track.dat $track_known \
    track_swapped.dat $track_swapped \
    track_ends_early.dat [rows {time v(out) v(vref)} {{0 0 0} {10.5e-6 2.0 1.5}}] \
    hold63.dat $hold63_known \
    hold63_swapped.dat $hold63_swapped \
    hold63_no_vref.dat [rows {time v(out)} {{0 0} {39.5e-6 1.5503} {39.6e-6 1.5506}}] \
    track_fixture.dat $fixture \
    track_fixture_ends_early.dat [rows {time i(vy) v(vref) v(y)} {{0 0 0 0} {10.5e-6 -750e-9 1.55 1.55}}] \
    modes.log "VCD info: nothing\nread_pedestal = -7.1e-04\nread_track = 5.312000000e-01\nread_hold63 = -5.000000000e-04\n" \
    modes_swapped.log "read_track = 5.300000000e-01\nread_hold63 = -7.000000000e-04\n" \
    modes_no_hold63.log "read_track = 5.312000000e-01\n" \
    modes_track_twice.log "read_track = 5.312000000e-01\nread_hold63 = -5.000000000e-04\nread_track = 5.3e-01\n" \
    modes_garbled.log "read_track = 5.312x-01\nread_hold63 = -5.000000000e-04\n" \
    modes_not_a_number.log "read_track = nan\nread_hold63 = -5.000000000e-04\n"]

dict for {name text} $cases {
    set channel [open [file join $here model_$name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}
