* The cells of bench noise
* opamp
.subckt opamp vdd vss inp inm out ibias pwr
.ends
