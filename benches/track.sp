track: WAKE held as in track mode, 0, 10 and 20 uA read in turn, Rt from their slope and the intercept referred to the input
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* enable edge at 1 us, WAKE to the end
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 0
vhold hold_in 0 0
* 0 uA to 12 us, 10 uA to 20 us, 20 uA to the end
ipd in 0 pwl(0 0 12u 0 12.02u 10u 20u 10u 20.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 28u uic
wrdata track.dat v(out) v(vref)
.endc
.end
