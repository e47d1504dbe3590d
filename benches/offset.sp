offset: op-amp as a unity-gain follower of vref, biased by the bias cell

vvdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpwr_b pwr_b 0 0

xbias vdd 0 pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias
xamp vdd 0 vref out out ibn_amp pwr opamp

.control
set num_threads=1
op
let offset = 1e3*(v(out) - v(vref))
let magnitude = abs(offset)
echo "offset_signed_mv = $&offset"
echo "offset_mv = $&magnitude"
echo "vref_v = $&v(vref)"
.endc
.end
