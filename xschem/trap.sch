v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 480 0 0 0 {name=p_out lab=out}
C {iopin.sym} 0 360 0 0 {name=p_gnd lab=gnd}
N 0 0 160 0 {lab=in}
N 160 0 200 0 {lab=in}
N 160 0 160 190 {lab=in}
N 160 190 200 190 {lab=in}
N 260 0 300 0 {lab=out}
N 300 0 480 0 {lab=out}
N 260 190 300 190 {lab=out}
N 300 0 300 190 {lab=out}
N 0 360 0 380 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 230 0 3 1 {name=C1 model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/inductor.sym} 230 190 3 1 {name=L1 device=inductor2 w=3e-6 s=2.1e-6 d=2.119e-5 nr_r=1 m=1 spiceprefix=X}
C {gnd.sym} 260 220 0 0 {name=g1 lab=gnd}
C {gnd.sym} 0 380 0 0 {name=g2 lab=gnd}
