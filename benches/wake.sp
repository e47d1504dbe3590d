wake: 10 uA tracked from SLEEP, enable edge at 1 us, WAKE held 15 us, then a 10 uA step for Rt
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* enable edge at 1 us, WAKE to the end
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 0
vhold hold_in 0 0
* 10 uA, 10 uA more at 16 us
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 16u 10u 16.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 24u uic
wrdata wake.dat v(out) v(vref) v(in)
.endc
.end
