v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -320 -40 320 -40 {}
L 4 -320 40 320 40 {}
L 4 -320 -40 -320 40 {}
L 4 320 -40 320 40 {}
B 5 -282.5 -62.5 -277.5 -57.5 {name=vcc dir=inout}
L 4 -280 -60 -280 -40 {}
T {vcc} -280 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -242.5 -62.5 -237.5 -57.5 {name=vdd_lv dir=inout}
L 4 -240 -60 -240 -40 {}
T {vdd_lv} -240 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -202.5 -62.5 -197.5 -57.5 {name=en dir=inout}
L 4 -200 -60 -200 -40 {}
T {en} -200 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -62.5 -157.5 -57.5 {name=iref dir=inout}
L 4 -160 -60 -160 -40 {}
T {iref} -160 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -62.5 -117.5 -57.5 {name=c0 dir=inout}
L 4 -120 -60 -120 -40 {}
T {c0} -120 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -62.5 -77.5 -57.5 {name=c1 dir=inout}
L 4 -80 -60 -80 -40 {}
T {c1} -80 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -62.5 -37.5 -57.5 {name=c2 dir=inout}
L 4 -40 -60 -40 -40 {}
T {c2} -40 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=c3 dir=inout}
L 4 0 -60 0 -40 {}
T {c3} 0 -36 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -62.5 42.5 -57.5 {name=p0 dir=inout}
L 4 40 -60 40 -40 {}
T {p0} 40 -36 0 0 0.2 0.2 {hcenter=true}
B 5 77.5 -62.5 82.5 -57.5 {name=p1 dir=inout}
L 4 80 -60 80 -40 {}
T {p1} 80 -36 0 0 0.2 0.2 {hcenter=true}
B 5 117.5 -62.5 122.5 -57.5 {name=p2 dir=inout}
L 4 120 -60 120 -40 {}
T {p2} 120 -36 0 0 0.2 0.2 {hcenter=true}
B 5 157.5 -62.5 162.5 -57.5 {name=p3 dir=inout}
L 4 160 -60 160 -40 {}
T {p3} 160 -36 0 0 0.2 0.2 {hcenter=true}
B 5 197.5 -62.5 202.5 -57.5 {name=bias_c dir=inout}
L 4 200 -60 200 -40 {}
T {bias_c} 200 -36 0 0 0.2 0.2 {hcenter=true}
B 5 237.5 -62.5 242.5 -57.5 {name=bias_p dir=inout}
L 4 240 -60 240 -40 {}
T {bias_p} 240 -36 0 0 0.2 0.2 {hcenter=true}
B 5 277.5 -62.5 282.5 -57.5 {name=cb dir=inout}
L 4 280 -60 280 -40 {}
T {cb} 280 -36 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
L 4 0 60 0 40 {}
T {gnd} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 6 0 0 0.2 0.2 {hcenter=true}
