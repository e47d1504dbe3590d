model tia_step: bias and transimpedance stage from SLEEP, then a 10 uA step out of the summing node
.include spice/tia.spice

vvdd vdd 0 pwl(0 0 0.5u {vdd})

* SLEEP to 20 us, as the phase driver leaves pwr and pwr_b
vpwr pwr 0 pwl(0 0 20u 0 20.01u {vdd})
vpwr_b pwr_b 0 pwl(0 0 0.5u {vdd} 20u {vdd} 20.01u 0)

xbias vdd 0 pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias
xtia vdd 0 y vref out ibn_amp pwr pwr_b tia

* the memory node's capacitance at the summing node, and the signal drawn from it
cy y 0 0.2p
isig y 0 pwl(0 0 40u 0 40.02u 10u)
cload out 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 50u uic
wrdata tia_step.dat v(out) v(vref) v(y)
.endc
.end
