settle on the drawn core: 10 uA dark sampled, 0 to 20 uA signal step at the HOLD edge
* the blocks outside the core come in here, since the core's configuration lists only the core
.include build/netlist/bias.spice
.include build/netlist/opamp.spice
.include build/netlist/lshift.spice
.include build/netlist/nonoverlap.spice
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
* 10 uA dark, 20 uA signal from the HOLD edge
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 8u 10u 8.02u 30u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 14u uic
let mc_vds = v(xafe.xcore.x) - v(in)
wrdata settle.dat mc_vds v(out) v(vref) v(in) v(xafe.xcore.x)
.endc
.end
