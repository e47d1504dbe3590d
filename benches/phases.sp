phases: phase driver in the channel, vdd up without vddd for 30 us, then vddd, then a frame and a back-to-back SAMPLE
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* vdd up by 1 us with vddd held at 0; vddd rises 31 to 32 us with every logic input low.
* The vdd draw without vddd decays over tens of us, so vddd waits 30 us.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 31u 0 32u {vddd})

* WAKE at 35 us, SAMPLE 39 to 41 us, HOLD, SAMPLE again 43 to 44 us, SLEEP at 46 us
vpwr_on pwr_on_in 0 pwl(0 0 35u 0 35.001u {vddd} 46u {vddd} 46.001u 0)
vsample sample_in 0 pwl(0 0 39u 0 39.001u {vddd} 41u {vddd} 41.001u 0 43u 0 43.001u {vddd} 44u {vddd} 44.001u 0)
vhold hold_in 0 pwl(0 0 39u 0 39.001u {vddd} 46u {vddd} 46.001u 0)
* 10 uA dark from 33 us, after vddd is up
ipd in 0 pwl(0 0 33u 0 33.02u 10u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 47u uic
let supply_vdd = -i(vvdd)
wrdata phases.dat v(vdd) v(vddd) supply_vdd v(xafe.s0) v(xafe.s0_b) v(xafe.s1) v(xafe.s1_b) v(xafe.s2) v(xafe.s2_b) v(xafe.pwr) v(xafe.pwr_b)
.endc
.end
