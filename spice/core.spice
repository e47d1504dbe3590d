* core: input stage, current memory, memory amplifier, switches

.subckt core vdd vss in y vbp_track ibn_in ibp_in ibn_mem pwr_b s0 s0_b s1 s1_b s2 s2_b
xin vdd vss in x ibn_in ibp_in pwr_b bo bo rgc_in
xmem vdd g d1 gc x mem
xamp vdd vss d1 gc ibn_mem mem_amp
xs0 vbp_track g s0 s0_b vdd vss tg
xs1 g x s1 s1_b vdd vss tg_sample
xs2 x y s2 s2_b vdd vss tg
.ends core
