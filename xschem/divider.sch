v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_rfin lab=rfin}
C {iopin.sym} -200 -160 0 0 {name=p_out_c lab=out_c}
C {iopin.sym} -200 -120 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -200 -80 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.2145e-5 l=1.2145e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C2 model=cap_cmim w=8.575e-6 l=8.575e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l_C2_c0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 160 30 0 1 {name=l_C2_c1 sig_type=std_logic lab=out_c}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C3 model=cap_cmim w=8.575e-6 l=8.575e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_C3_c0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 30 0 1 {name=l_C3_c1 sig_type=std_logic lab=out_p}
C {sg13g2_pr/inductor.sym} 480 0 0 0 {name=L1 device=inductor2 w=1e-5 s=2.1e-6 d=6.103e-5 nr_r=1 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l_L1_p sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 30 0 1 {name=l_L1_m sig_type=std_logic lab=gnd}
C {lab_pin.sym} 510 30 0 0 {name=l_L1_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 model=rppd w=4.5e-6 l=5.05e-7 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l_R1_P sig_type=std_logic lab=out_c}
C {lab_pin.sym} 640 30 0 1 {name=l_R1_M sig_type=std_logic lab=out_p}
