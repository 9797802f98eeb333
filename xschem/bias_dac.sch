v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -280 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 400 -280 0 0 {name=p_vdd_lv lab=vdd_lv}
C {iopin.sym} 520 -280 0 0 {name=p_en lab=en}
C {iopin.sym} 640 -280 0 0 {name=p_iref lab=iref}
C {iopin.sym} 760 -280 0 0 {name=p_c0 lab=c0}
C {iopin.sym} 880 -280 0 0 {name=p_c1 lab=c1}
C {iopin.sym} 1000 -280 0 0 {name=p_c2 lab=c2}
C {iopin.sym} 1120 -280 0 0 {name=p_c3 lab=c3}
C {iopin.sym} 1240 -280 0 0 {name=p_p0 lab=p0}
C {iopin.sym} 1360 -280 0 0 {name=p_p1 lab=p1}
C {iopin.sym} 1480 -280 0 0 {name=p_p2 lab=p2}
C {iopin.sym} 1600 -280 0 0 {name=p_p3 lab=p3}
C {iopin.sym} 1720 -280 0 0 {name=p_bias_c lab=bias_c}
C {iopin.sym} 1840 -280 0 0 {name=p_bias_p lab=bias_p}
C {iopin.sym} 1960 -280 0 0 {name=p_cb lab=cb}
C {iopin.sym} 0 1820 0 0 {name=p_gnd lab=gnd}
N 40 -280 40 -240 {lab=vcc}
N 40 -240 80 -240 {lab=vcc}
N 80 -240 240 -240 {lab=vcc}
N 80 -240 80 -220 {lab=vcc}
N 240 -240 240 -220 {lab=vcc}
N 620 630 620 650 {lab=vcc}
N 620 1350 620 1370 {lab=vcc}
N 620 680 640 680 {lab=vcc}
N 860 680 880 680 {lab=vcc}
N 860 630 860 650 {lab=vcc}
N 380 1350 380 1370 {lab=vcc}
N 380 1590 380 1610 {lab=vcc}
N 380 1400 400 1400 {lab=vcc}
N 620 1400 640 1400 {lab=vcc}
N 80 -160 80 -140 {lab=gate}
N 1100 150 1100 170 {lab=gate}
N 1040 200 1060 200 {lab=gate}
N 1340 150 1340 170 {lab=gate}
N 320 680 340 680 {lab=gate}
N 80 1400 100 1400 {lab=gate}
N 240 -160 240 -140 {lab=cb_base}
N 3520 -240 3560 -240 {lab=cb_base}
N 3560 -240 3560 -220 {lab=cb_base}
N 320 1640 340 1640 {lab=cb_base}
N 1960 -280 1960 -240 {lab=cb}
N 1960 -240 2000 -240 {lab=cb}
N 2000 -240 2000 -220 {lab=cb}
N 1340 630 1340 650 {lab=cb}
N 1100 1350 1100 1370 {lab=cb}
N 380 1670 380 1690 {lab=cb}
N 2160 -240 2200 -240 {lab=c_drive}
N 2200 -240 2360 -240 {lab=c_drive}
N 2360 -240 2520 -240 {lab=c_drive}
N 2520 -240 2680 -240 {lab=c_drive}
N 2200 -240 2200 -220 {lab=c_drive}
N 2360 -240 2360 -220 {lab=c_drive}
N 2520 -240 2520 -220 {lab=c_drive}
N 2680 -240 2680 -220 {lab=c_drive}
N 1340 710 1340 730 {lab=c_drive}
N 2520 -160 2520 -140 {lab=c_base}
N 1520 680 1540 680 {lab=c_base}
N 80 920 100 920 {lab=c_base}
N 320 920 340 920 {lab=c_base}
N 560 920 580 920 {lab=c_base}
N 800 920 820 920 {lab=c_base}
N 1040 920 1060 920 {lab=c_base}
N 2680 -160 2680 -140 {lab=bias_c}
N 2840 -240 2880 -240 {lab=p_drive}
N 2880 -240 3040 -240 {lab=p_drive}
N 3040 -240 3200 -240 {lab=p_drive}
N 3200 -240 3360 -240 {lab=p_drive}
N 2880 -240 2880 -220 {lab=p_drive}
N 3040 -240 3040 -220 {lab=p_drive}
N 3200 -240 3200 -220 {lab=p_drive}
N 3360 -240 3360 -220 {lab=p_drive}
N 1100 1430 1100 1450 {lab=p_drive}
N 3200 -160 3200 -140 {lab=p_base}
N 1280 1400 1300 1400 {lab=p_base}
N 1520 1400 1540 1400 {lab=p_base}
N 3360 -160 3360 -140 {lab=bias_p}
N 3560 -160 3560 -140 {lab=cb_diode}
N 140 1590 140 1610 {lab=cb_diode}
N 80 1640 100 1640 {lab=cb_diode}
N 140 230 140 250 {lab=en_b}
N 380 150 380 170 {lab=en_b}
N 800 200 820 200 {lab=en_b}
N 1280 200 1300 200 {lab=en_b}
N 1040 680 1060 680 {lab=en_b}
N 800 1400 820 1400 {lab=en_b}
N 80 200 100 200 {lab=en}
N 320 200 340 200 {lab=en}
N 140 150 140 170 {lab=vdd_lv}
N 140 200 160 200 {lab=vdd_lv}
N 380 200 400 200 {lab=gnd}
N 620 200 640 200 {lab=gnd}
N 860 200 880 200 {lab=gnd}
N 1100 200 1120 200 {lab=gnd}
N 1340 200 1360 200 {lab=gnd}
N 1580 200 1600 200 {lab=gnd}
N 140 440 160 440 {lab=gnd}
N 380 440 400 440 {lab=gnd}
N 620 440 640 440 {lab=gnd}
N 860 440 880 440 {lab=gnd}
N 1100 440 1120 440 {lab=gnd}
N 1340 440 1360 440 {lab=gnd}
N 1580 440 1600 440 {lab=gnd}
N 140 680 160 680 {lab=gnd}
N 380 680 400 680 {lab=gnd}
N 1100 680 1120 680 {lab=gnd}
N 1340 680 1360 680 {lab=gnd}
N 1580 680 1600 680 {lab=gnd}
N 140 920 160 920 {lab=gnd}
N 380 920 400 920 {lab=gnd}
N 620 920 640 920 {lab=gnd}
N 860 920 880 920 {lab=gnd}
N 1100 920 1120 920 {lab=gnd}
N 1340 920 1360 920 {lab=gnd}
N 1580 920 1600 920 {lab=gnd}
N 140 1160 160 1160 {lab=gnd}
N 380 1160 400 1160 {lab=gnd}
N 620 1160 640 1160 {lab=gnd}
N 860 1160 880 1160 {lab=gnd}
N 1100 1160 1120 1160 {lab=gnd}
N 1340 1160 1360 1160 {lab=gnd}
N 1580 1160 1600 1160 {lab=gnd}
N 140 1400 160 1400 {lab=gnd}
N 860 1400 880 1400 {lab=gnd}
N 1100 1400 1120 1400 {lab=gnd}
N 1340 1400 1360 1400 {lab=gnd}
N 1580 1400 1600 1400 {lab=gnd}
N 140 1640 160 1640 {lab=gnd}
N 380 1640 400 1640 {lab=gnd}
N 0 1820 0 1840 {lab=gnd}
N 620 150 620 170 {lab=iref}
N 560 200 580 200 {lab=iref}
N 1520 200 1540 200 {lab=iref}
N 860 150 860 170 {lab=iref}
N 320 440 340 440 {lab=iref}
N 800 440 820 440 {lab=iref}
N 1280 440 1300 440 {lab=iref}
N 80 680 100 680 {lab=iref}
N 1280 920 1300 920 {lab=iref}
N 80 1160 100 1160 {lab=iref}
N 560 1160 580 1160 {lab=iref}
N 1040 1160 1060 1160 {lab=iref}
N 1520 1160 1540 1160 {lab=iref}
N 1580 150 1580 170 {lab=c_leg0}
N 140 470 140 490 {lab=c_leg0}
N 140 390 140 410 {lab=c_dac}
N 140 630 140 650 {lab=c_dac}
N 620 390 620 410 {lab=c_dac}
N 1100 390 1100 410 {lab=c_dac}
N 1580 390 1580 410 {lab=c_dac}
N 380 710 380 730 {lab=c_dac}
N 80 440 100 440 {lab=c0}
N 380 390 380 410 {lab=c_leg1}
N 620 470 620 490 {lab=c_leg1}
N 560 440 580 440 {lab=c1}
N 860 390 860 410 {lab=c_leg2}
N 1100 470 1100 490 {lab=c_leg2}
N 1040 440 1060 440 {lab=c2}
N 1340 390 1340 410 {lab=c_leg3}
N 1580 470 1580 490 {lab=c_leg3}
N 1520 440 1540 440 {lab=c3}
N 380 630 380 650 {lab=c_mirror}
N 620 710 620 730 {lab=c_mirror}
N 560 680 580 680 {lab=c_mirror}
N 800 680 820 680 {lab=c_mirror}
N 860 710 860 730 {lab=c_replica}
N 860 870 860 890 {lab=c_replica}
N 1100 630 1100 650 {lab=c_replica}
N 1100 870 1100 890 {lab=c_replica}
N 1280 680 1300 680 {lab=c_replica}
N 1580 630 1580 650 {lab=c_replica}
N 140 870 140 890 {lab=c_replica}
N 380 870 380 890 {lab=c_replica}
N 620 870 620 890 {lab=c_replica}
N 1340 870 1340 890 {lab=p_leg0}
N 1580 950 1580 970 {lab=p_leg0}
N 1580 870 1580 890 {lab=p_dac}
N 1580 1110 1580 1130 {lab=p_dac}
N 380 1110 380 1130 {lab=p_dac}
N 860 1110 860 1130 {lab=p_dac}
N 1340 1110 1340 1130 {lab=p_dac}
N 140 1430 140 1450 {lab=p_dac}
N 1520 920 1540 920 {lab=p0}
N 140 1110 140 1130 {lab=p_leg1}
N 380 1190 380 1210 {lab=p_leg1}
N 320 1160 340 1160 {lab=p1}
N 620 1110 620 1130 {lab=p_leg2}
N 860 1190 860 1210 {lab=p_leg2}
N 800 1160 820 1160 {lab=p2}
N 1100 1110 1100 1130 {lab=p_leg3}
N 1340 1190 1340 1210 {lab=p_leg3}
N 1280 1160 1300 1160 {lab=p3}
N 140 1350 140 1370 {lab=p_mirror}
N 380 1430 380 1450 {lab=p_mirror}
N 320 1400 340 1400 {lab=p_mirror}
N 560 1400 580 1400 {lab=p_mirror}
N 620 1430 620 1450 {lab=p_replica}
N 860 1350 860 1370 {lab=p_replica}
N 1040 1400 1060 1400 {lab=p_replica}
N 1340 1350 1340 1370 {lab=p_replica}
N 1580 1350 1580 1370 {lab=p_replica}
C {sg13g2_pr/rppd.sym} 80 -190 0 0 {name=Rgate model=rppd w=5e-7 l=6.979e-5 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l1 sig_type=std_logic lab=gate}
C {sg13g2_pr/rppd.sym} 240 -190 0 0 {name=Rcb_top model=rppd w=5e-7 l=1.4425e-5 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 240 -140 0 1 {name=l2 sig_type=std_logic lab=cb_base}
C {sg13g2_pr/rppd.sym} 2000 -190 0 0 {name=Rcb_pull model=rppd w=5e-7 l=1.15e-6 b=0 m=1 body=gnd spiceprefix=X}
C {gnd.sym} 2000 -160 0 0 {name=g3 lab=gnd}
C {lab_pin.sym} 2160 -240 0 0 {name=l4 sig_type=std_logic lab=c_drive}
C {sg13g2_pr/rppd.sym} 2200 -190 0 0 {name=Rc_helper model=rppd w=5e-7 l=1.919e-5 b=0 m=1 body=gnd spiceprefix=X}
C {gnd.sym} 2200 -160 0 0 {name=g5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2360 -190 0 0 {name=Cc_bypass model=cap_cmim w=2.5765e-5 l=2.5765e-5 m=1 spiceprefix=X}
C {gnd.sym} 2360 -160 0 0 {name=g6 lab=gnd}
C {sg13g2_pr/rppd.sym} 2520 -190 0 0 {name=Rc_replica model=rppd w=5e-7 l=4.395e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 2520 -140 0 1 {name=l7 sig_type=std_logic lab=c_base}
C {sg13g2_pr/rppd.sym} 2680 -190 0 0 {name=Rc_ballast model=rppd w=5e-7 l=8.95e-7 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 2680 -140 0 1 {name=l8 sig_type=std_logic lab=bias_c}
C {lab_pin.sym} 2840 -240 0 0 {name=l9 sig_type=std_logic lab=p_drive}
C {sg13g2_pr/rppd.sym} 2880 -190 0 0 {name=Rp_helper model=rppd w=5e-7 l=1.919e-5 b=0 m=1 body=gnd spiceprefix=X}
C {gnd.sym} 2880 -160 0 0 {name=g10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3040 -190 0 0 {name=Cp_bypass model=cap_cmim w=2.5765e-5 l=2.5765e-5 m=1 spiceprefix=X}
C {gnd.sym} 3040 -160 0 0 {name=g11 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 -190 0 0 {name=Rp_replica model=rppd w=5e-7 l=2.7745e-5 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 3200 -140 0 1 {name=l12 sig_type=std_logic lab=p_base}
C {sg13g2_pr/rppd.sym} 3360 -190 0 0 {name=Rp_ballast model=rppd w=5e-7 l=8.95e-7 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 3360 -140 0 1 {name=l13 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 3520 -240 0 0 {name=l14 sig_type=std_logic lab=cb_base}
C {sg13g2_pr/rppd.sym} 3560 -190 0 0 {name=Rcb_bottom model=rppd w=5e-7 l=3.3685e-5 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 3560 -140 0 1 {name=l15 sig_type=std_logic lab=cb_diode}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=Minv_p model=sg13_lv_pmos w=1e-6 l=1.3e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 140 250 0 1 {name=l16 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 80 200 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 140 150 1 0 {name=l18 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 160 200 0 1 {name=l19 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=Minv_n model=sg13_lv_nmos w=5e-7 l=1.3e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 380 150 1 0 {name=l20 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 200 0 0 {name=l21 sig_type=std_logic lab=en}
C {gnd.sym} 380 230 0 0 {name=g22 lab=gnd}
C {gnd.sym} 400 200 0 0 {name=g23 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mref model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 620 150 1 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 560 200 0 0 {name=l25 sig_type=std_logic lab=iref}
C {gnd.sym} 620 230 0 0 {name=g26 lab=gnd}
C {gnd.sym} 640 200 0 0 {name=g27 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=Mref_off model=sg13_lv_nmos w=1e-6 l=1.3e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 860 150 1 0 {name=l28 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 200 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {gnd.sym} 860 230 0 0 {name=g30 lab=gnd}
C {gnd.sym} 880 200 0 0 {name=g31 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 200 0 0 {name=Mgate model=sg13_hv_nmos w=6e-7 l=6e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 150 1 0 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1040 200 0 0 {name=l33 sig_type=std_logic lab=gate}
C {gnd.sym} 1100 230 0 0 {name=g34 lab=gnd}
C {gnd.sym} 1120 200 0 0 {name=g35 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=Mgate_off model=sg13_hv_nmos w=2e-5 l=4.5e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 150 1 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 200 0 0 {name=l37 sig_type=std_logic lab=en_b}
C {gnd.sym} 1340 230 0 0 {name=g38 lab=gnd}
C {gnd.sym} 1360 200 0 0 {name=g39 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mc_source0 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 1580 150 1 0 {name=l40 sig_type=std_logic lab=c_leg0}
C {lab_pin.sym} 1520 200 0 0 {name=l41 sig_type=std_logic lab=iref}
C {gnd.sym} 1580 230 0 0 {name=g42 lab=gnd}
C {gnd.sym} 1600 200 0 0 {name=g43 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 440 0 0 {name=Mc_switch0 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 140 390 1 0 {name=l44 sig_type=std_logic lab=c_dac}
C {lab_pin.sym} 80 440 0 0 {name=l45 sig_type=std_logic lab=c0}
C {lab_pin.sym} 140 490 0 1 {name=l46 sig_type=std_logic lab=c_leg0}
C {gnd.sym} 160 440 0 0 {name=g47 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=Mc_source1 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 380 390 1 0 {name=l48 sig_type=std_logic lab=c_leg1}
C {lab_pin.sym} 320 440 0 0 {name=l49 sig_type=std_logic lab=iref}
C {gnd.sym} 380 470 0 0 {name=g50 lab=gnd}
C {gnd.sym} 400 440 0 0 {name=g51 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=Mc_switch1 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 620 390 1 0 {name=l52 sig_type=std_logic lab=c_dac}
C {lab_pin.sym} 560 440 0 0 {name=l53 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 490 0 1 {name=l54 sig_type=std_logic lab=c_leg1}
C {gnd.sym} 640 440 0 0 {name=g55 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=Mc_source2 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=20 spiceprefix=X}
C {lab_pin.sym} 860 390 1 0 {name=l56 sig_type=std_logic lab=c_leg2}
C {lab_pin.sym} 800 440 0 0 {name=l57 sig_type=std_logic lab=iref}
C {gnd.sym} 860 470 0 0 {name=g58 lab=gnd}
C {gnd.sym} 880 440 0 0 {name=g59 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=Mc_switch2 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=20 spiceprefix=X}
C {lab_pin.sym} 1100 390 1 0 {name=l60 sig_type=std_logic lab=c_dac}
C {lab_pin.sym} 1040 440 0 0 {name=l61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1100 490 0 1 {name=l62 sig_type=std_logic lab=c_leg2}
C {gnd.sym} 1120 440 0 0 {name=g63 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 440 0 0 {name=Mc_source3 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 1340 390 1 0 {name=l64 sig_type=std_logic lab=c_leg3}
C {lab_pin.sym} 1280 440 0 0 {name=l65 sig_type=std_logic lab=iref}
C {gnd.sym} 1340 470 0 0 {name=g66 lab=gnd}
C {gnd.sym} 1360 440 0 0 {name=g67 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=Mc_switch3 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 1580 390 1 0 {name=l68 sig_type=std_logic lab=c_dac}
C {lab_pin.sym} 1520 440 0 0 {name=l69 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1580 490 0 1 {name=l70 sig_type=std_logic lab=c_leg3}
C {gnd.sym} 1600 440 0 0 {name=g71 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=Mc_sink model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 140 630 1 0 {name=l72 sig_type=std_logic lab=c_dac}
C {lab_pin.sym} 80 680 0 0 {name=l73 sig_type=std_logic lab=iref}
C {gnd.sym} 140 710 0 0 {name=g74 lab=gnd}
C {gnd.sym} 160 680 0 0 {name=g75 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 680 0 0 {name=Mc_cascode model=sg13_hv_nmos w=1e-5 l=4.5e-7 ng=1 m=24 spiceprefix=X}
C {lab_pin.sym} 380 630 1 0 {name=l76 sig_type=std_logic lab=c_mirror}
C {lab_pin.sym} 320 680 0 0 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 730 0 1 {name=l78 sig_type=std_logic lab=c_dac}
C {gnd.sym} 400 680 0 0 {name=g79 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 680 0 0 {name=Mc_mirror_in model=sg13_hv_pmos w=4e-5 l=1e-6 ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l80 sig_type=std_logic lab=c_mirror}
C {lab_pin.sym} 560 680 0 0 {name=l81 sig_type=std_logic lab=c_mirror}
C {lab_pin.sym} 620 630 1 0 {name=l82 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 640 680 0 1 {name=l83 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 680 0 0 {name=Mc_mirror_out model=sg13_hv_pmos w=4e-5 l=1e-6 ng=4 m=6 spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l84 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 800 680 0 0 {name=l85 sig_type=std_logic lab=c_mirror}
C {lab_pin.sym} 860 630 1 0 {name=l86 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 880 680 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 680 0 0 {name=Mc_off model=sg13_hv_nmos w=1e-6 l=4.5e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 630 1 0 {name=l88 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 1040 680 0 0 {name=l89 sig_type=std_logic lab=en_b}
C {gnd.sym} 1100 710 0 0 {name=g90 lab=gnd}
C {gnd.sym} 1120 680 0 0 {name=g91 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 680 0 0 {name=Qc_helper model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 630 1 0 {name=l92 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1280 680 0 0 {name=l93 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 1340 730 0 1 {name=l94 sig_type=std_logic lab=c_drive}
C {gnd.sym} 1360 680 0 0 {name=g95 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 680 0 0 {name=Qc_replica1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 630 1 0 {name=l96 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 1520 680 0 0 {name=l97 sig_type=std_logic lab=c_base}
C {gnd.sym} 1580 710 0 0 {name=g98 lab=gnd}
C {gnd.sym} 1600 680 0 0 {name=g99 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 920 0 0 {name=Qc_replica2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 870 1 0 {name=l100 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 80 920 0 0 {name=l101 sig_type=std_logic lab=c_base}
C {gnd.sym} 140 950 0 0 {name=g102 lab=gnd}
C {gnd.sym} 160 920 0 0 {name=g103 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 920 0 0 {name=Qc_replica3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 870 1 0 {name=l104 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 320 920 0 0 {name=l105 sig_type=std_logic lab=c_base}
C {gnd.sym} 380 950 0 0 {name=g106 lab=gnd}
C {gnd.sym} 400 920 0 0 {name=g107 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 920 0 0 {name=Qc_replica4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 1 0 {name=l108 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 560 920 0 0 {name=l109 sig_type=std_logic lab=c_base}
C {gnd.sym} 620 950 0 0 {name=g110 lab=gnd}
C {gnd.sym} 640 920 0 0 {name=g111 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 920 0 0 {name=Qc_replica5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 870 1 0 {name=l112 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 800 920 0 0 {name=l113 sig_type=std_logic lab=c_base}
C {gnd.sym} 860 950 0 0 {name=g114 lab=gnd}
C {gnd.sym} 880 920 0 0 {name=g115 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 920 0 0 {name=Qc_replica6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 870 1 0 {name=l116 sig_type=std_logic lab=c_replica}
C {lab_pin.sym} 1040 920 0 0 {name=l117 sig_type=std_logic lab=c_base}
C {gnd.sym} 1100 950 0 0 {name=g118 lab=gnd}
C {gnd.sym} 1120 920 0 0 {name=g119 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 920 0 0 {name=Mp_source0 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1340 870 1 0 {name=l120 sig_type=std_logic lab=p_leg0}
C {lab_pin.sym} 1280 920 0 0 {name=l121 sig_type=std_logic lab=iref}
C {gnd.sym} 1340 950 0 0 {name=g122 lab=gnd}
C {gnd.sym} 1360 920 0 0 {name=g123 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 920 0 0 {name=Mp_switch0 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1580 870 1 0 {name=l124 sig_type=std_logic lab=p_dac}
C {lab_pin.sym} 1520 920 0 0 {name=l125 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1580 970 0 1 {name=l126 sig_type=std_logic lab=p_leg0}
C {gnd.sym} 1600 920 0 0 {name=g127 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1160 0 0 {name=Mp_source1 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 140 1110 1 0 {name=l128 sig_type=std_logic lab=p_leg1}
C {lab_pin.sym} 80 1160 0 0 {name=l129 sig_type=std_logic lab=iref}
C {gnd.sym} 140 1190 0 0 {name=g130 lab=gnd}
C {gnd.sym} 160 1160 0 0 {name=g131 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1160 0 0 {name=Mp_switch1 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 380 1110 1 0 {name=l132 sig_type=std_logic lab=p_dac}
C {lab_pin.sym} 320 1160 0 0 {name=l133 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 1210 0 1 {name=l134 sig_type=std_logic lab=p_leg1}
C {gnd.sym} 400 1160 0 0 {name=g135 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=Mp_source2 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 620 1110 1 0 {name=l136 sig_type=std_logic lab=p_leg2}
C {lab_pin.sym} 560 1160 0 0 {name=l137 sig_type=std_logic lab=iref}
C {gnd.sym} 620 1190 0 0 {name=g138 lab=gnd}
C {gnd.sym} 640 1160 0 0 {name=g139 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=Mp_switch2 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 860 1110 1 0 {name=l140 sig_type=std_logic lab=p_dac}
C {lab_pin.sym} 800 1160 0 0 {name=l141 sig_type=std_logic lab=p2}
C {lab_pin.sym} 860 1210 0 1 {name=l142 sig_type=std_logic lab=p_leg2}
C {gnd.sym} 880 1160 0 0 {name=g143 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1160 0 0 {name=Mp_source3 model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=16 spiceprefix=X}
C {lab_pin.sym} 1100 1110 1 0 {name=l144 sig_type=std_logic lab=p_leg3}
C {lab_pin.sym} 1040 1160 0 0 {name=l145 sig_type=std_logic lab=iref}
C {gnd.sym} 1100 1190 0 0 {name=g146 lab=gnd}
C {gnd.sym} 1120 1160 0 0 {name=g147 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1160 0 0 {name=Mp_switch3 model=sg13_lv_nmos w=2e-6 l=1.3e-7 ng=1 m=16 spiceprefix=X}
C {lab_pin.sym} 1340 1110 1 0 {name=l148 sig_type=std_logic lab=p_dac}
C {lab_pin.sym} 1280 1160 0 0 {name=l149 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1340 1210 0 1 {name=l150 sig_type=std_logic lab=p_leg3}
C {gnd.sym} 1360 1160 0 0 {name=g151 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1160 0 0 {name=Mp_sink model=sg13_lv_nmos w=1e-6 l=4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1110 1 0 {name=l152 sig_type=std_logic lab=p_dac}
C {lab_pin.sym} 1520 1160 0 0 {name=l153 sig_type=std_logic lab=iref}
C {gnd.sym} 1580 1190 0 0 {name=g154 lab=gnd}
C {gnd.sym} 1600 1160 0 0 {name=g155 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1400 0 0 {name=Mp_cascode model=sg13_hv_nmos w=1e-5 l=4.5e-7 ng=1 m=3 spiceprefix=X}
C {lab_pin.sym} 140 1350 1 0 {name=l156 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 80 1400 0 0 {name=l157 sig_type=std_logic lab=gate}
C {lab_pin.sym} 140 1450 0 1 {name=l158 sig_type=std_logic lab=p_dac}
C {gnd.sym} 160 1400 0 0 {name=g159 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1400 0 0 {name=Mp_mirror_in model=sg13_hv_pmos w=4e-6 l=2e-6 ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 380 1450 0 1 {name=l160 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 320 1400 0 0 {name=l161 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 380 1350 1 0 {name=l162 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 1400 0 1 {name=l163 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=Mp_mirror_out model=sg13_hv_pmos w=4e-6 l=2e-6 ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 620 1450 0 1 {name=l164 sig_type=std_logic lab=p_replica}
C {lab_pin.sym} 560 1400 0 0 {name=l165 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 620 1350 1 0 {name=l166 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 640 1400 0 1 {name=l167 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=Mp_off model=sg13_hv_nmos w=1e-6 l=4.5e-7 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1350 1 0 {name=l168 sig_type=std_logic lab=p_replica}
C {lab_pin.sym} 800 1400 0 0 {name=l169 sig_type=std_logic lab=en_b}
C {gnd.sym} 860 1430 0 0 {name=g170 lab=gnd}
C {gnd.sym} 880 1400 0 0 {name=g171 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 1400 0 0 {name=Qp_helper model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1350 1 0 {name=l172 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1040 1400 0 0 {name=l173 sig_type=std_logic lab=p_replica}
C {lab_pin.sym} 1100 1450 0 1 {name=l174 sig_type=std_logic lab=p_drive}
C {gnd.sym} 1120 1400 0 0 {name=g175 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 1400 0 0 {name=Qp_replica1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 1350 1 0 {name=l176 sig_type=std_logic lab=p_replica}
C {lab_pin.sym} 1280 1400 0 0 {name=l177 sig_type=std_logic lab=p_base}
C {gnd.sym} 1340 1430 0 0 {name=g178 lab=gnd}
C {gnd.sym} 1360 1400 0 0 {name=g179 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 1400 0 0 {name=Qp_replica2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 1350 1 0 {name=l180 sig_type=std_logic lab=p_replica}
C {lab_pin.sym} 1520 1400 0 0 {name=l181 sig_type=std_logic lab=p_base}
C {gnd.sym} 1580 1430 0 0 {name=g182 lab=gnd}
C {gnd.sym} 1600 1400 0 0 {name=g183 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 1640 0 0 {name=Qcb_diode model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1590 1 0 {name=l184 sig_type=std_logic lab=cb_diode}
C {lab_pin.sym} 80 1640 0 0 {name=l185 sig_type=std_logic lab=cb_diode}
C {gnd.sym} 140 1670 0 0 {name=g186 lab=gnd}
C {gnd.sym} 160 1640 0 0 {name=g187 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 1640 0 0 {name=Qcb model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 380 1590 1 0 {name=l188 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 1640 0 0 {name=l189 sig_type=std_logic lab=cb_base}
C {lab_pin.sym} 380 1690 0 1 {name=l190 sig_type=std_logic lab=cb}
C {gnd.sym} 400 1640 0 0 {name=g191 lab=gnd}
C {gnd.sym} 0 1840 0 0 {name=g192 lab=gnd}
