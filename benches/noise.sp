noise: read-path noise in HOLD from .noise, plus sampled kT/C on the hold capacitor times gm of M1
.include benches/loops.spice

vvdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwr_b pwr_b 0 0

* switch gates, SAMPLE first, HOLD below
vs0 s0 0 0
vs0_b s0_b 0 {vdd}
vs1 s1 0 {vdd}
vs1_b s1_b 0 0
vs2 s2 0 0
vs2_b s2_b 0 {vdd}

ipd in 0 dc 10u ac 1
cpd in 0 2p
cload out 0 5p
vin mg bo 0
vmem gcm gca 0
vsample s1x x 0
vtia out ao 0
xloops vdd 0 in out vref g pwr pwr_b s0 s0_b s1 s1_b s2 s2_b bo mg gca gcm s1x x ao out loops

* held gate, noiseless so that the sampled noise is added once, below
vgset gset 0 2

* temperature in kelvin for kT/C
bkelvin kelvin 0 v = temper + 273.15
rgset gset g 1e9 noisy=0

.control
set num_threads=1

op
let supply = v(vdd)
let held = v(g)
set supply_v = "$&supply"
set held_v = "$&held"
alter vs1 dc = 0
alter vs1_b dc = $supply_v
alter vs2 dc = $supply_v
alter vs2_b dc = 0
alter vgset dc = $held_v

* Rt and gm of M1 from operating points; the read noise is the output noise over the DC transimpedance
op
set out_dark = "$&v(out)"
set kelvin = "$&v(kelvin)"
alter ipd dc = 20u
op
set out_signal = "$&v(out)"
alter ipd dc = 10u
let nudged = $held_v + 5m
set nudged_v = "$&nudged"
alter vgset dc = $nudged_v
op
set out_nudged = "$&v(out)"
alter vgset dc = $held_v
let rt = ($out_signal - $out_dark)/10u
let gm1 = abs($out_nudged - $out_dark)/rt/5m
set rt_v = "$&rt"
set gm1_v = "$&gm1"

* one summary per run, so the integrated plot lists every device
noise v(out) ipd dec 20 1k 1g 1
print all > noise_all.txt

let read_na = onoise_total/$rt_v*1e9
let ktc_na = sqrt(1.380649e-23*$kelvin/2p)*$gm1_v*1e9
let total_na = sqrt(read_na^2 + ktc_na^2)
let gm1_us = $gm1_v*1e6
let rt_kohm = $rt_v/1e3
echo "read_noise_na = $&read_na"
echo "ktc_noise_na = $&ktc_na"
echo "gm1_us = $&gm1_us"
echo "rt_kohm = $&rt_kohm"
echo "noise_na = $&total_na"
.endc
.end
