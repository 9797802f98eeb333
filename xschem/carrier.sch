v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_in lab=in}
C {iopin.sym} -200 -160 0 0 {name=p_out lab=out}
C {iopin.sym} -200 -120 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -200 -80 0 0 {name=p_bias lab=bias}
C {iopin.sym} -200 -40 0 0 {name=p_cb lab=cb}
C {iopin.sym} -200 0 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1 device=inductor2 w=2e-6 s=2.1e-6 d=3.919e-5 nr_r=2 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_L1_p sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l_L1_m sig_type=std_logic lab=x}
C {lab_pin.sym} 30 30 0 0 {name=l_L1_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R1 model=rppd w=3e-6 l=5.2e-7 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l_R1_P sig_type=std_logic lab=x}
C {lab_pin.sym} 160 30 0 1 {name=l_R1_M sig_type=std_logic lab=bias}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1 model=cap_cmim w=1.0775e-5 l=1.0775e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=bias}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QCE1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 500 -30 0 0 {name=l_QCE1_C sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 0 0 1 {name=l_QCE1_B sig_type=std_logic lab=bias}
C {lab_pin.sym} 500 30 0 0 {name=l_QCE1_E sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 0 0 0 {name=l_QCE1_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QCE2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 660 -30 0 0 {name=l_QCE2_C sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 0 0 1 {name=l_QCE2_B sig_type=std_logic lab=bias}
C {lab_pin.sym} 660 30 0 0 {name=l_QCE2_E sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 0 0 0 {name=l_QCE2_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QCE3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -30 0 0 {name=l_QCE3_C sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 0 0 1 {name=l_QCE3_B sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 30 0 0 {name=l_QCE3_E sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l_QCE3_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 980 -30 0 0 {name=l_QCB1_C sig_type=std_logic lab=out}
C {lab_pin.sym} 940 0 0 1 {name=l_QCB1_B sig_type=std_logic lab=cb}
C {lab_pin.sym} 980 30 0 0 {name=l_QCB1_E sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 0 0 0 {name=l_QCB1_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1140 -30 0 0 {name=l_QCB2_C sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 0 0 1 {name=l_QCB2_B sig_type=std_logic lab=cb}
C {lab_pin.sym} 1140 30 0 0 {name=l_QCB2_E sig_type=std_logic lab=mid}
C {lab_pin.sym} 1140 0 0 0 {name=l_QCB2_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1300 -30 0 0 {name=l_QCB3_C sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 0 0 1 {name=l_QCB3_B sig_type=std_logic lab=cb}
C {lab_pin.sym} 1300 30 0 0 {name=l_QCB3_E sig_type=std_logic lab=mid}
C {lab_pin.sym} 1300 0 0 0 {name=l_QCB3_S sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C2 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l_C2_c0 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1440 30 0 1 {name=l_C2_c1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 1600 0 0 0 {name=L2 device=inductor2 w=6e-6 s=2.1e-6 d=6.823e-5 nr_r=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l_L2_p sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 30 0 1 {name=l_L2_m sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1630 30 0 0 {name=l_L2_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l_C3_c0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1760 30 0 1 {name=l_C3_c1 sig_type=std_logic lab=gnd}
