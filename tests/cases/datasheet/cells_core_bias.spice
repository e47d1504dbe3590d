* The cells of bench settle, with the drawn core and the drawn bias
* core, extracted by Magic
.subckt core vdd vss in y
.ends core
* bias, extracted by Magic
.subckt bias vdd vss pwr
.ends bias
