wake_filter: wake as in the wake bench, with the bias filter nodes started at 0 V (start=0), at vdd (start=1) or near their operating value (start=2)
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

.param start=2
* operating values at typical: pbf about 0.95 V below vdd, nbf about 0.83 V
.param pbf_start={start == 0 ? 0 : start == 1 ? vdd : vdd - 0.95}
.param nbf_start={start == 0 ? 0 : start == 1 ? vdd : 0.83}

* supplies rise from zero by 0.2 us; the enable follows at 0.3 us, so the filters, whose time
* constant is 2.5 us, have barely moved from where the deck starts them
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* held on the filter nodes through the operating point at t = 0, where every supply is still 0 V,
* so each capacitor, with the series resistor inside cap_cmim, starts charged to it whatever the
* netlist calls its instance; pbf's capacitor goes to vdd, so its start is set as the voltage
* left after the ramp
.ic v(xafe.xbias.pbf)={pbf_start - vdd} v(xafe.xbias.nbf)={nbf_start}

vpwr_on pwr_on_in 0 pwl(0 0 0.3u 0 0.301u {vddd})
vsample sample_in 0 0
vhold hold_in 0 0
* 10 uA, 10 uA more at 16 us
ipd in 0 pwl(0 0 0.1u 0 0.12u 10u 16u 10u 16.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 24u
wrdata wake.dat v(out) v(vref) v(in) v(xafe.xbias.pbf) v(xafe.xbias.nbf)
.endc
.end
