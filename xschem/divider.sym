v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 80 80 80 {}
L 4 -80 -40 -80 80 {}
L 4 80 -40 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rfin dir=in}
L 4 -100 0 -80 0 {}
T {rfin} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out_c dir=out}
L 4 100 0 80 0 {}
T {out_c} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=out_p dir=out}
L 4 100 40 80 40 {}
T {out_p} 75 34 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
L 4 0 100 0 80 {}
T {gnd} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 6 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 26 0 0 0.2 0.2 {hcenter=true}
