* sequencer outputs as kit buffers at vddd

.subckt drive vddd vss pwr_on_in sample_in hold_in pwr_on sample hold
xbuf_pwr_on pwr_on pwr_on_in vddd vss sg13g2_buf_1
xbuf_sample sample sample_in vddd vss sg13g2_buf_1
xbuf_hold hold hold_in vddd vss sg13g2_buf_1
.ends drive
