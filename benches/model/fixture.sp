model fixture: the core alone, summing node held at vref, dark sampled and held
.include spice/core.spice
.include spice/phases.spice
.include benches/drive.spice

vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD from 8 us for 102 us
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
ipd in 0 pwl(0 0 0.5u 0 0.52u {dark})

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xphases vdd vddd 0 pwr_on sample hold pwr pwr_b s0 s0_b s1 s1_b s2 s2_b phases
xbias vdd 0 pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias
xcore vdd 0 in y vbp_track ibn_in ibp_in ibn_mem pwr_b s0_b s1 s1_b s2 s2_b core
cpd in 0 2p

* The op-amp's summing node is held at a copy of vref, so vref carries no current and
* i(vy) is the core's net current: I_track - I_B0 - i_in in WAKE, the held error in HOLD.
ehold yh 0 vref 0 1
vy y yh 0

* the op-amp's bias branch, loaded as in the channel
xamp vdd 0 vref ya ya ibn_amp pwr opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 110u uic
wrdata fixture.dat i(vy) v(vref) v(y)
.endc
.end
