spiral_ac: inductor2 series impedance and end capacitance at f0 and 3*f0
.include ../models/inductor2.lib

* P DRIVEN, M AND SUB HELD AT GROUND THROUGH SENSE SOURCES
vp p 0 dc 0 ac 1
XL1 p m sub inductor2 w=6e-06 s=2.1e-06 d=3.96e-05 nr_r=1 m=1
vm m 0 dc 0
vsub sub 0 dc 0

.control
ac lin 3 26.5e9 79.5e9
let series = 1/i(vm)
let shunt = i(vsub)
set wr_singlescale
set wr_vecnames
wrdata spiral_ac.dat series shunt
quit
.endc
.end
