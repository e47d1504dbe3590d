model frames: four frames back to back on the transistors, then a 10 uA step for Rt
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* Frames: WAKE from 1 us, SAMPLE at 6, 22, 38 and 54 us, HOLD and READ in between, the
* last one 50 us long. Dark 10 uA, a 10 uA signal from 26 to 38 us, dark 4 uA in the
* third frame, then 10 uA again; a 10 uA step at 110 us.
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0
+ 22u 0 22.001u {vddd} 24u {vddd} 24.001u 0
+ 38u 0 38.001u {vddd} 40u {vddd} 40.001u 0
+ 54u 0 54.001u {vddd} 56u {vddd} 56.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 26u 10u 26.02u 20u 38u 20u 38.02u 4u
+ 54u 4u 54.02u 10u 110u 10u 110.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 118u uic
wrdata frames.dat v(out) v(vref)
.endc
.end
