.subckt dpa rfin rfout vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd
* 6.02 dB pi pad in 50 ohm from rfin to rfout, so the load takes a quarter
* of the available power, and 33 ohm on vcc for a known supply power
Rin rfin gnd 150
Rseries rfin rfout 37.5
Rout rfout gnd 150
Rvcc vcc gnd 33
Rcb vcc cb 1k
Rcbg cb gnd 2k
Rpin_en en gnd 10k
Rpin_iref iref gnd 10k
Rpin_c0 c0 gnd 10k
Rpin_c1 c1 gnd 10k
Rpin_c2 c2 gnd 10k
Rpin_c3 c3 gnd 10k
Rpin_p0 p0 gnd 10k
Rpin_p1 p1 gnd 10k
Rpin_p2 p2 gnd 10k
Rpin_p3 p3 gnd 10k
.ends
