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
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
L 4 0 60 0 40 {}
T {gnd} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -14 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 6 0 0 0.2 0.2 {hcenter=true}
