startup: bias from the enable edge, then on a 100 us supply ramp, then a slow supply sweep from 3.6 to 2.85 V
* the bias's own configuration lists the bias alone, so the phase driver's blocks come in here
.include build/netlist/lshift.spice
.include build/netlist/nonoverlap.spice
.include build/netlist/tg.spice
.include spice/phases.spice
.include benches/drive.spice

* supplies up by 0.2 us; enable at 1 us; power-down at 22 us; vdd off 23 to 30 us, ramp to {vdd} by 130 us;
* then 3.6 V at 150 us and down to 2.85 V by 200 us
vvdd vdd 0 pwl(0 0 0.2u {vdd} 22u {vdd} 23u 0 30u 0 130u {vdd} 150u {vdd} 151u 3.6 160u 3.6 200u 2.85)
vvddd vddd 0 pwl(0 0 0.2u {vddd})
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd} 22u {vddd} 22.001u 0 30u 0 30.001u {vddd})
vsample sample_in 0 0
vhold hold_in 0 0
xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xphases vdd vddd 0 pwr_on sample hold pwr pwr_b s0 s0_b s1 s1_b s2 s2_b phases
xbias vdd 0 pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias

* loads as in the channel: reference diodes of each block
xload_in ibn_in ibn_in 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xload_mem ibn_mem ibn_mem 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xload_amp sense sense 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vsense ibn_amp sense 0
xload_p ibp_in ibp_in vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xgate g vbp_track s0 s0_b vdd 0 tg
cgate g vdd 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 200u uic
let bias_ua = i(vsense)*1e6
wrdata startup.dat bias_ua v(vdd)
.endc
.end
