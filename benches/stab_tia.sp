stab_tia: transimpedance loop around the core, Middlebrook double injection at the op-amp output
.include spice/core.spice

vvdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwr_b pwr_b 0 0

* switch gates, set per phase below
vs0 s0 0 0
vs0_b s0_b 0 {vdd}
vs1 s1 0 {vdd}
vs1_b s1_b 0 0
vs2 s2 0 0
vs2_b s2_b 0 {vdd}

* two copies: one takes the voltage injection, the other the current injection
xbias_v vdd 0 pwr pwr_b ibn_in_v ibp_in_v ibn_mem_v ibn_amp_v vref_v vbp_track_v bias
xcore_v vdd 0 in_v y_v vbp_track_v ibn_in_v ibp_in_v ibn_mem_v pwr_b s0_b s1 s1_b s2 s2_b core
xamp_v vdd 0 vref_v y_v ao_v ibn_amp_v pwr opamp
xrf_v y_v out_v 0 rppd w=0.5u l=97u m=1 b=0
xcf_v y_v out_v cap_cmim w=52u l=52u m=1
xwo_v out_v 0 cparasitic c=20f
vinj_v out_v ao_v 0 ac 1
ipd_v in_v 0 10u
cpd_v in_v 0 2p
cload_v out_v 0 5p

xbias_i vdd 0 pwr pwr_b ibn_in_i ibp_in_i ibn_mem_i ibn_amp_i vref_i vbp_track_i bias
xcore_i vdd 0 in_i y_i vbp_track_i ibn_in_i ibp_in_i ibn_mem_i pwr_b s0_b s1 s1_b s2 s2_b core
xamp_i vdd 0 vref_i y_i ao_i ibn_amp_i pwr opamp
xrf_i y_i out_i 0 rppd w=0.5u l=97u m=1 b=0
xcf_i y_i out_i cap_cmim w=52u l=52u m=1
xwo_i out_i 0 cparasitic c=20f
vinj_i out_i ao_i 0
iinj_i 0 ao_i 0 ac 1
ipd_i in_i 0 10u
cpd_i in_i 0 2p
cload_i out_i 0 5p

* Hold the memory gate through 1 GOhm at the level it took while sampling. The gate is
* no port of the core, so the resistors reach its inner net.
vgset gset 0 2
rgset_v gset xcore_v.g 1e9 noisy=0
rgset_i gset xcore_i.g 1e9 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sample 10 uA, then HOLD with the gate held
op
let supply = v(vdd)
let held = v(xcore_v.g)
set supply_v = "$&supply"
set held_v = "$&held"
alter vs1 dc = 0
alter vs1_b dc = $supply_v
alter vs2 dc = $supply_v
alter vs2_b dc = 0
alter vgset dc = $held_v

set point = 0
foreach current 0 10u 20u 30u
  alter ipd_v dc = $current
  alter ipd_i dc = $current
  ac dec 20 100 1g
  let tv = -v(ao_v)/v(out_v)
  let load = -i(vinj_i)
  let ti = -(load - 1)/load
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  wrdata stab_tia_{$point}.dat gain_db phase_deg
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
