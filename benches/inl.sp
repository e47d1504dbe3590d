inl: zero dark sampled, then eleven levels from 0 to 20 uA in HOLD, 3 us each
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD from 8 us
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
* 0 uA until 11 us, then 2 uA more every 3 us
ipd in 0 pwl(0 0 11u 0u 11.02u 2u 14u 2u 14.02u 4u 17u 4u 17.02u 6u 20u 6u 20.02u 8u 23u 8u 23.02u 10u 26u 10u 26.02u 12u 29u 12u 29.02u 14u 32u 14u 32.02u 16u 35u 16u 35.02u 18u 38u 18u 38.02u 20u 41u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 41u uic
wrdata inl.dat v(out) v(vref)
.endc
.end
