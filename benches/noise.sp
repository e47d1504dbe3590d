noise: read-path noise of out - vref in HOLD from .noise, plus sampled kT/C on the hold capacitor times gm of M1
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

* ngspice refuses .noise under KLU, so pin Sparse 1.3
.options sparse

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

* Rt and gm of M1 from operating points; the read noise is the output noise over the DC transimpedance.
* A failed operating point falls back to a transient one without an error, so every point must
* still hold g near its set value and y at vref, and the dark point must read near zero, or the
* run stops. The 10 mV on g leaves room for leakage through rgset (1.3 mV at fast, 85 C). Each
* test is written to pass, because a condition on a vector that does not exist reads as false.
op
if abs(v(g) - $held_v) < 10m and abs(v(xloops.y) - v(vref)) < 1m and abs(v(out) - v(vref)) < 20m
  set out_dark = "$&v(out)"
else
  echo "noise: the dark operating point lost g, y or the zero reading"
  quit 1
end
set kelvin = "$&v(kelvin)"
alter ipd dc = 20u
op
if abs(v(g) - $held_v) < 10m and abs(v(xloops.y) - v(vref)) < 1m
  set out_signal = "$&v(out)"
else
  echo "noise: the operating point with signal lost g or y"
  quit 1
end
alter ipd dc = 10u
let nudged = $held_v + 5m
set nudged_v = "$&nudged"
alter vgset dc = $nudged_v
op
if abs(v(g) - $nudged_v) < 10m and abs(v(xloops.y) - v(vref)) < 1m
  set out_nudged = "$&v(out)"
else
  echo "noise: the operating point with g nudged lost g or y"
  quit 1
end
alter vgset dc = $held_v
let rt = ($out_signal - $out_dark)/10u
let gm1 = abs($out_nudged - $out_dark)/rt/5m
set rt_v = "$&rt"
set gm1_v = "$&gm1"

* differential output first, as the ADC reads it, then out alone
noise v(out, vref) ipd dec 20 1k 1g 1
print all > noise_all.txt
set onoise_v = "$&onoise_total"
noise v(out) ipd dec 20 1k 1g 1
print all > noise_single_all.txt
set onoise_single_v = "$&onoise_total"

let read_na = $onoise_v/$rt_v*1e9
let read_single_na = $onoise_single_v/$rt_v*1e9
let ktc_na = sqrt(1.380649e-23*$kelvin/2p)*$gm1_v*1e9
let total_na = sqrt(read_na^2 + ktc_na^2)
let total_single_na = sqrt(read_single_na^2 + ktc_na^2)
let gm1_us = $gm1_v*1e6
let rt_kohm = $rt_v/1e3
echo "read_noise_na = $&read_na"
echo "read_noise_single_na = $&read_single_na"
echo "ktc_noise_na = $&ktc_na"
echo "gm1_us = $&gm1_us"
echo "rt_kohm = $&rt_kohm"
echo "noise_single_na = $&total_single_na"
echo "noise_na = $&total_na"
.endc
.end
