pedestal_dark: the pedestal bench with its dark current as the parameter dark, in uA
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

.param dark=10

* supplies rise from zero, so the run starts from a defined power-up. A 0.2 us
* ramp stopped one ff mismatch sample at -20 C with a runaway Newton step on in.
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD 8 to 18 us, READ after it
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
* dark current in uA, 10 uA signal at 18 us
ipd in 0 pwl(0 0 0.5u 0 0.52u {dark*1e-6} 18u {dark*1e-6} 18.02u {dark*1e-6+10e-6})

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 26u uic
let mc_vds = v(xafe.xcore.x) - v(in)
wrdata pedestal.dat mc_vds v(out) v(vref) v(in) v(xafe.xcore.x) v(xafe.xcore.g)
.endc
.end
