overload: 30 uA through WAKE and SAMPLE, a short HOLD, then a normal frame with 10 uA dark and a zero-signal read
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD to 11 us, then SAMPLE 11 to 13 us and HOLD to 27 us
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0 11u 0 11.001u {vddd} 13u {vddd} 13.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
* 30 uA to 10 us, so the first HOLD reads its own sample; 10 uA dark from there on, and
* the 1 us at 10 uA against 30 uA held drives out low before the second SAMPLE
ipd in 0 pwl(0 0 0.5u 0 0.52u 30u 10u 30u 10.02u 10u 23u 10u 23.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 27u uic
wrdata overload.dat v(out) v(vref) v(vdd) v(in) v(xafe.xcore.x) v(xafe.xcore.g)
.endc
.end
