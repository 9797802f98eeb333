.subckt dpa rfin rfout vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd
* 6 dB pi pad, its input shunt split between br_c and a half-voltage tap,
* each behind a DC block of 1 uF and 55 mohm
Vtie rfin br_c 0
Cc br_c block_c 1u
Rbc block_c in_c 0.055
Rc in_c gnd 300.96
Rp1 rfin br_p 150.48
Cp br_p block_p 1u
Rbp block_p in_p 0.055
Rp2 in_p gnd 150.48
Rseries rfin rfout 37.35
Rout rfout gnd 150.48

* Bp adds 1/150 S across the output while p3 is high, so that the two bias
* states of the bench differ
Bp rfout gnd I = v(rfout)*v(p3, gnd)/(1.2*150)

* PIN LOADS
Rpin_vcc vcc gnd 10k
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
