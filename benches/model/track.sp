model track: the channel left in WAKE after the enable edge, 10 uA read with valid high
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* enable edge at 1 us, WAKE to the end, read at 11 us
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 0
vhold hold_in 0 0
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 11.1u uic
wrdata track.dat v(out) v(vref)
.endc
.end
