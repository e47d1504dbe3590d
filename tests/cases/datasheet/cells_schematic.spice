* The cells of bench pedestal
* core: input stage, current memory, memory amplifier, switches
.subckt core vdd vss in y
.ends core
