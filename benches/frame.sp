frame: whole channel with its sequencer as kit cells, one frame with 10 uA dark and 10 uA signal, then SLEEP with the clock running
.include spice/kirdarkcancel.spice
.include spice/afe.spice
.include spice/core.spice
.include spice/tia.spice
.include spice/phases.spice

* supplies rise from zero, so the run starts from a defined power-up
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvddd vddd 0 pwl(0 0 0.2u {vddd})

* 2 MHz clock, rising edges at 0.25 us + k 0.5 us; reset released at 1.1 us;
* en rises mid-period at 2.0 us and falls at 4.0 us, so exactly one frame runs
vclk clk_in 0 pulse(0 {vddd} 0.25u 1n 1n 249n 500n)
vrst rst_n_in 0 pwl(0 0 1.1u 0 1.101u {vddd})
ven en_in 0 pwl(0 0 2u 0 2.001u {vddd} 4u {vddd} 4.001u 0)
xbuf_clk clk clk_in vddd 0 sg13g2_buf_1
xbuf_rst rst_n rst_n_in vddd 0 sg13g2_buf_1
xbuf_en en en_in vddd 0 sg13g2_buf_1

* 10 uA dark throughout, 10 uA signal from 14 us, inside HOLD
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 14u 10u 14.02u 20u)
cpd in 0 2p

xtop vdd vddd 0 in out vref clk rst_n en valid kirdarkcancel
cload out 0 5p
cvalid valid 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 38u uic
let supply_vdd = -i(vvdd)
let supply_vddd = -i(vvddd)
wrdata frame.dat v(out) v(vref) v(valid) v(en_in) v(vdd) v(vddd) supply_vdd supply_vddd v(xtop.pwr_on) v(xtop.sample) v(xtop.hold)
.endc
.end
