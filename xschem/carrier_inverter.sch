v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 680 0 0 0 {name=p_out lab=out}
C {iopin.sym} 0 190 0 0 {name=p_gnd lab=gnd}
N 0 0 120 0 {lab=in}
N 120 0 260 0 {lab=in}
N 260 0 300 0 {lab=in}
N 120 0 120 20 {lab=in}
N 360 0 400 0 {lab=out}
N 400 0 520 0 {lab=out}
N 520 0 680 0 {lab=out}
N 520 0 520 20 {lab=out}
N 0 190 0 210 {lab=gnd}
C {sg13g2_pr/inductor.sym} 330 0 3 1 {name=L1 device=inductor2 w=1e-5 s=2.1e-6 d=9.036e-5 nr_r=1 m=1 spiceprefix=X}
C {gnd.sym} 360 30 0 0 {name=g1 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=C0 model=cap_cmim w=1.0045e-5 l=1.0045e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 50 0 0 {name=C1 model=cap_cmim w=1.0045e-5 l=1.0045e-5 m=1 spiceprefix=X}
C {gnd.sym} 520 80 0 0 {name=g3 lab=gnd}
C {gnd.sym} 0 210 0 0 {name=g4 lab=gnd}
