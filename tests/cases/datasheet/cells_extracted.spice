* The cells of bench pedestal
* core, extracted by Magic
.subckt core vdd vss in y
.ends core
* bias
.subckt bias vdd vss pwr
.ends
