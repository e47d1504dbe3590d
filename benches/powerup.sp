powerup: en already high when vdd rises, first frame's pedestal (10 uA dark) and wake from vdd at 95%
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* first run: SAMPLE 6 to 8 us, HOLD 8 to 18 us, read at zero signal; second run: WAKE to the end
.param sample_at=6u

* vddd and the enable up by 0.3 us, then vdd over 1 us from 0.5 us, 95% at 1.45 us
vvdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})
vpwr_on pwr_on_in 0 pwl(0 0 0.3u 0 0.301u {vddd})
vsample sample_in 0 pwl(0 0 {sample_at} 0 {sample_at+1n} {vddd} {sample_at+2u} {vddd} {sample_at+2u+1n} 0)
vhold hold_in 0 pwl(0 0 {sample_at} 0 {sample_at+1n} {vddd})
* 10 uA dark from the start, 10 uA of signal at 18 us
ipd in 0 pwl(0 0 0.1u 0 0.12u 10u 18u 10u 18.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 26u uic
wrdata powerup_frame.dat v(out) v(vref) v(vdd)
alterparam sample_at=100u
reset
tran 10n 26u uic
wrdata powerup_wake.dat v(out) v(vref) v(vdd) v(xafe.xbias.t) v(xafe.xbias.pbf) v(xafe.xbias.nbf)
.endc
.end
