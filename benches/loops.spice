* channel assembled from leaf cells with every loop opened at a probe pair
* (bo, mg) input loop, (gca, gcm) memory loop, (s1x, x) sample loop, (ao, ob) transimpedance loop

.subckt loops vdd vss in out vref g pwr pwr_b s0 s0_b s1 s1_b s2 s2_b bo mg gca gcm s1x x ao ob
xbias vdd vss pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias
xin vdd vss in x ibn_in ibp_in pwr_b bo mg rgc_in
xmem vdd g d1 gcm x mem
xamp vdd vss d1 gca ibn_mem mem_amp
xs0 g s0_b vbp_track vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xs1 g s1x s1 s1_b vdd vss tg_sample
xs2 x y s2 s2_b vdd vss tg
xwx x vss cparasitic c=20f
xwg g vss cparasitic c=10f
xwy y vss cparasitic c=20f
xwi in vss cparasitic c=30f
xopamp vdd vss vref y ao ibn_amp pwr opamp
xrf y ob vss rppd w=0.5u l=97u m=1 b=0
xcf y ob cap_cmim w=52u l=52u m=1
xwo ob vss cparasitic c=20f
.ends loops
