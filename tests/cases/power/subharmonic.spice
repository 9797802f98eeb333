.subckt dpa rfin rfout vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd
* the pad of pad.spice with its output times 0.35 cos(pi f t) added in
* series, which puts lines at f/2 and 3f/2 of 0.175 of the fundamental into
* the source; the pad's 50 ohm and the load halve them at rfout, about 21 dB
* down, the size of the f0/2 line of a saturated CB device
Rin rfin gnd 150
Rseries rfin inner 37.5
Rinner inner gnd 150
Bhalf rfout inner V = 0.35*v(inner)*cos(pi*freq*time)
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
