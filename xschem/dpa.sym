v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -260 -40 260 -40 {}
L 4 -260 40 260 40 {}
L 4 -260 -40 -260 40 {}
L 4 260 -40 260 40 {}
B 5 -282.5 -2.5 -277.5 2.5 {name=rfin dir=in}
L 4 -280 0 -260 0 {}
T {rfin} -255 -6 0 0 0.2 0.2 {}
B 5 277.5 -2.5 282.5 2.5 {name=rfout dir=out}
L 4 280 0 260 0 {}
T {rfout} 255 -6 0 1 0.2 0.2 {}
B 5 -222.5 -62.5 -217.5 -57.5 {name=vcc dir=inout}
L 4 -220 -60 -220 -40 {}
T {vcc} -220 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -182.5 -62.5 -177.5 -57.5 {name=vdd_lv dir=inout}
L 4 -180 -60 -180 -40 {}
T {vdd_lv} -180 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -62.5 -137.5 -57.5 {name=en dir=inout}
L 4 -140 -60 -140 -40 {}
T {en} -140 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iref dir=inout}
L 4 -100 -60 -100 -40 {}
T {iref} -100 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -62.5 -57.5 -57.5 {name=c0 dir=inout}
L 4 -60 -60 -60 -40 {}
T {c0} -60 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -62.5 -17.5 -57.5 {name=c1 dir=inout}
L 4 -20 -60 -20 -40 {}
T {c1} -20 -36 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -62.5 22.5 -57.5 {name=c2 dir=inout}
L 4 20 -60 20 -40 {}
T {c2} 20 -36 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 -62.5 62.5 -57.5 {name=c3 dir=inout}
L 4 60 -60 60 -40 {}
T {c3} 60 -36 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 -62.5 102.5 -57.5 {name=p0 dir=inout}
L 4 100 -60 100 -40 {}
T {p0} 100 -36 0 0 0.2 0.2 {hcenter=true}
B 5 137.5 -62.5 142.5 -57.5 {name=p1 dir=inout}
L 4 140 -60 140 -40 {}
T {p1} 140 -36 0 0 0.2 0.2 {hcenter=true}
B 5 177.5 -62.5 182.5 -57.5 {name=p2 dir=inout}
L 4 180 -60 180 -40 {}
T {p2} 180 -36 0 0 0.2 0.2 {hcenter=true}
B 5 217.5 -62.5 222.5 -57.5 {name=p3 dir=inout}
L 4 220 -60 220 -40 {}
T {p3} 220 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
L 4 0 60 0 40 {}
T {gnd} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 6 0 0 0.2 0.2 {hcenter=true}
