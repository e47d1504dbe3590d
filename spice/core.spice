* core: input stage, current memory, memory amplifier, switches

.subckt core vdd vss in y vbp_track ibn_in ibp_in ibn_mem pwr_b s0_b s1 s1_b s2 s2_b
xin vdd vss in x ibn_in ibp_in pwr_b bo bo rgc_in
xmem vdd g d1 gc x mem
xamp vdd vss d1 gc ibn_mem mem_amp
* S0 is a PMOS alone: g and vbp_track never come near vss, and an NMOS half would
* couple g to the substrate
xs0 g s0_b vbp_track vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xs1 g x s1 s1_b vdd vss tg_sample
xs2 x y s2 s2_b vdd vss tg
.ends core
