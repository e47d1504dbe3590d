* core of the area tests: one memory cell and one switch
.subckt core vdd vss in y
xmem vdd g in mem
xs g y s s_b vdd vss switch
.ends core
