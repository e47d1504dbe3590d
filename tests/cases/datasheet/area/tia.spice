* transimpedance stage of the area tests
.subckt tia vdd vss y vref out
xamp vdd vss vref y out
+ switch
xcf y out cap_cmim w=20u l=20u m=1
xwo out vss cparasitic c=20f
.ends tia
