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
* every logic edge carries points at least every 0.25 ns: at a plain corner ngspice steps
* 0.4 ns into the edge, the PSP model has no voltage limiting, and Newton runs off to NaN
* en rises between clock edges at 2.1 us and falls at 4.1 us, so exactly one frame runs
vclk clk_in 0 pwl(0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 250.0n 0 250.1n {0.1*vddd} 250.2n {0.2*vddd} 250.3n {0.3*vddd} 250.4n {0.4*vddd} 250.5n {0.5*vddd} 250.6n {0.6*vddd} 250.7n {0.7*vddd} 250.8n {0.8*vddd} 250.9n {0.9*vddd} 251.0n {vddd} 251.1n {vddd} 251.2n {vddd} 251.3n {vddd} 251.4n {vddd} 251.5n {vddd} 251.6n {vddd} 251.7n {vddd} 251.8n {vddd} 251.9n {vddd} 252.0n {vddd} 252.1n {vddd} 252.2n {vddd} 252.3n {vddd} 252.4n {vddd} 252.5n {vddd} 252.6n {vddd} 252.7n {vddd} 252.8n {vddd} 252.9n {vddd} 253.0n {vddd} 499.0n {vddd} 499.1n {0.9*vddd} 499.2n {0.8*vddd} 499.3n {0.7*vddd} 499.4n {0.6*vddd} 499.5n {0.5*vddd} 499.6n {0.4*vddd} 499.7n {0.3*vddd} 499.8n {0.2*vddd} 499.9n {0.1*vddd} 500.0n 0 r=0)
vrst rst_n_in 0 pwl(0 0 1100.00n 0 1100.25n {0.25*vddd} 1100.50n {0.50*vddd} 1100.75n {0.75*vddd} 1101.00n {vddd} 1101.25n {vddd} 1101.50n {vddd})
ven en_in 0 pwl(0 0 2100.00n 0 2100.25n {0.25*vddd} 2100.50n {0.50*vddd} 2100.75n {0.75*vddd} 2101.00n {vddd} 2101.25n {vddd} 2101.50n {vddd} 4100.00n {vddd} 4100.25n {0.75*vddd} 4100.50n {0.50*vddd} 4100.75n {0.25*vddd} 4101.00n 0 4101.25n 0 4101.50n 0)
xbuf_clk clk clk_in vddd 0 sg13g2_buf_1
xbuf_rst rst_n rst_n_in vddd 0 sg13g2_buf_1
xbuf_en en en_in vddd 0 sg13g2_buf_1

* 10 uA dark throughout, 10 uA signal from 14 us, inside HOLD
ipd in 0 pwl(0 0 0.5u 0 0.52u 10u 14u 10u 14.02u 20u)
cpd in 0 2p

* product defaults: track low, hold_cycles 20 (bits 0 to 5: 0 0 1 0 1 0), tied to the supplies
xtop vdd vddd 0 in out vref clk rst_n en 0 0 0 vddd 0 vddd 0 valid kirdarkcancel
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
