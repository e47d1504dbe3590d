stab_in: input regulated-cascode loop, Middlebrook double injection at the booster output
.include benches/loops.spice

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
ipd_v in_v 0 10u
cpd_v in_v 0 2p
cload_v out_v 0 5p
vinj_v mg_v bo_v 0 ac 1
vgc_v gcm_v gca_v 0
vsx_v s1x_v x_v 0
vao_v out_v ao_v 0
xloops_v vdd 0 in_v out_v vref_v g_v pwr pwr_b s0 s0_b s1 s1_b s2 s2_b bo_v mg_v gca_v gcm_v s1x_v x_v ao_v out_v loops

ipd_i in_i 0 10u
cpd_i in_i 0 2p
cload_i out_i 0 5p
vinj_i mg_i bo_i 0
iinj_i 0 bo_i 0 ac 1
vgc_i gcm_i gca_i 0
vsx_i s1x_i x_i 0
vao_i out_i ao_i 0
xloops_i vdd 0 in_i out_i vref_i g_i pwr pwr_b s0 s0_b s1 s1_b s2 s2_b bo_i mg_i gca_i gcm_i s1x_i x_i ao_i out_i loops

* held gate for HOLD, set from the sampling point
vgset gset 0 2
rgset_v gset g_v 1e9 noisy=0
rgset_i gset g_i 1e9 noisy=0

* a 1 TOhm shunt on every node: without it the operating point at 10 uA fails at typical on the
* extracted bias's long resistor chains, and the figures move by under 0.01 degree
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
let held = v(g_v)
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
  let tv = -v(bo_v)/v(mg_v)
  let load = -i(vinj_i)
  let ti = -(load - 1)/load
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  wrdata stab_in_{$point}.dat gain_db phase_deg
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
