v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_in lab=in}
C {iopin.sym} -200 -160 0 0 {name=p_out lab=out}
C {iopin.sym} -200 -120 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=1.242e-5 l=1.242e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C0_c0 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l_C0_c1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 160 0 0 0 {name=L1 device=inductor2 w=1e-5 s=2.1e-6 d=6.109e-5 nr_r=1 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l_L1_p sig_type=std_logic lab=in}
C {lab_pin.sym} 160 30 0 1 {name=l_L1_m sig_type=std_logic lab=out}
C {lab_pin.sym} 190 30 0 0 {name=l_L1_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1 model=cap_cmim w=1.242e-5 l=1.242e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=gnd}
