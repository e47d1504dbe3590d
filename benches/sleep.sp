sleep: one frame, 2 ms of SLEEP with out and vref parked, then a wake with 10 uA and a 10 uA step for Rt
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* frame: WAKE at 1 us, SAMPLE 6 to 8 us, HOLD and READ to 18 us; SLEEP to 2018 us; enable again at 2018 us
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd} 18u {vddd} 18.001u 0 2018u 0 2018.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd} 18u {vddd} 18.001u 0)
* 10 uA throughout, 10 uA more at 2033 us
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 2033u 10u 2033.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
* steps of up to 0.5 us through the long SLEEP; ngspice would otherwise cap them at the 10 ns print step
set wr_singlescale
set wr_vecnames
tran 10n 2041u 0 0.5u uic
let supply_vdd = -i(vvdd)
wrdata sleep.dat v(out) v(vref) supply_vdd
.endc
.end
