* transimpedance stage: op-amp, 50 kOhm rppd feedback and Cf, output parked at vss in SLEEP

.subckt tia vdd vss y vref out ibias pwr pwr_b
xamp vdd vss vref y out ibias pwr opamp
* 0.5 um x 97 um rppd is 50 kOhm at typical
xrf y out vss rppd w=0.5u l=97u m=1 b=0
* 4 pF narrows the read bandwidth to about 0.8 MHz and still settles in 1.3 us at slow
xcf y out cap_cmim w=52u l=52u m=1
* empties the 5 pF load and Cf in about 0.1 us at SLEEP entry
xpark out pwr_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xwo out vss cparasitic c=20f
.ends tia
