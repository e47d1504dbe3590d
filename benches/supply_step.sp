supply_step: 10 uA dark sampled, vdd stepped by +100 or -100 mV at four moments of the 10 us hold, read at zero signal, against the same frame without a step
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice
.include benches/drive.spice

* moment 1 is 0.1 us after the HOLD edge, 2 mid-HOLD, 3 and 4 are 1 and 0.5 us before the read at 17.9 us
.param dv=0 moment=2
.param step_at={moment == 1 ? 8.1u : moment == 2 ? 13u : moment == 3 ? 16.9u : 17.4u}

* supplies rise from zero; vdd steps by dv in 20 ns
vvdd vdd 0 pwl(0 0 0.5u {vdd} {step_at} {vdd} {step_at+20n} {vdd+dv})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* WAKE at 1 us, SAMPLE 6 to 8 us, HOLD 8 to 18 us, READ after it
vpwr_on pwr_on_in 0 pwl(0 0 1u 0 1.001u {vddd})
vsample sample_in 0 pwl(0 0 6u 0 6.001u {vddd} 8u {vddd} 8.001u 0)
vhold hold_in 0 pwl(0 0 6u 0 6.001u {vddd})
* 10 uA dark, 10 uA signal at 18 us
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 18u 10u 18.02u 20u)

xdrive vddd 0 pwr_on_in sample_in hold_in pwr_on sample hold drive
xafe vdd vddd 0 in out vref pwr_on sample hold afe
cpd in 0 2p
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 26u uic
wrdata supply_step_flat.dat v(out) v(vref) v(vdd)
foreach moment 1 2 3 4
  alterparam moment=$moment
  alterparam dv=0.1
  reset
  tran 10n 26u uic
  wrdata supply_step_up_{$moment}.dat v(out) v(vref) v(vdd)
  alterparam dv=-0.1
  reset
  tran 10n 26u uic
  wrdata supply_step_down_{$moment}.dat v(out) v(vref) v(vdd)
end
.endc
.end
