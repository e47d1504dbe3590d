noise: spectra by device of out - vref in HOLD and of g in SAMPLE, combined by benches/noise.tcl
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

* held gate in HOLD, noiseless because the noise held on g is the sampled part
vgset gset 0 2
rgset gset g 1e9 noisy=0

* ngspice refuses .noise under KLU, so pin Sparse 1.3
.options sparse

.control
set num_threads=1
set filetype=ascii

* SAMPLE
op
let supply = v(vdd)
let held = v(g)
set supply_v = "$&supply"
set held_v = "$&held"

* Spectra by device come from the analysis's first plot, which stays one behind the
* current plot. A failed analysis leaves the previous plot current, so noise.tcl checks
* that each file is a fresh spectral plot.
noise v(g) ipd dec 20 1k 1g 1
setplot previous
write noise_sample.raw

* HOLD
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

print rt gm1 > noise_gains.txt

* out - vref as the ADC reads it, then out alone
noise v(out, vref) ipd dec 20 1k 1g 1
setplot previous
write noise_read.raw
noise v(out) ipd dec 20 1k 1g 1
setplot previous
write noise_read_single.raw

let gm1_us = $gm1_v*1e6
let rt_kohm = $rt_v/1e3
echo "gm1_us = $&gm1_us"
echo "rt_kohm = $&rt_kohm"
.endc
.end
