v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_rfin lab=rfin}
C {opin.sym} 3780 0 0 0 {name=p_rfout lab=rfout}
C {iopin.sym} 40 -220 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 160 -220 0 0 {name=p_vdd_lv lab=vdd_lv}
C {iopin.sym} 280 -220 0 0 {name=p_en lab=en}
C {iopin.sym} 400 -220 0 0 {name=p_iref lab=iref}
C {iopin.sym} 520 -220 0 0 {name=p_c0 lab=c0}
C {iopin.sym} 640 -220 0 0 {name=p_c1 lab=c1}
C {iopin.sym} 760 -220 0 0 {name=p_c2 lab=c2}
C {iopin.sym} 880 -220 0 0 {name=p_c3 lab=c3}
C {iopin.sym} 1000 -220 0 0 {name=p_p0 lab=p0}
C {iopin.sym} 1120 -220 0 0 {name=p_p1 lab=p1}
C {iopin.sym} 1240 -220 0 0 {name=p_p2 lab=p2}
C {iopin.sym} 1360 -220 0 0 {name=p_p3 lab=p3}
C {iopin.sym} 0 920 0 0 {name=p_gnd lab=gnd}
N 0 0 160 0 {lab=rfin}
N 160 0 200 0 {lab=rfin}
N 400 0 440 0 {lab=div_c}
N 440 0 540 0 {lab=div_c}
N 540 0 580 0 {lab=div_c}
N 580 0 720 0 {lab=div_c}
N 720 0 760 0 {lab=div_c}
N 580 0 580 20 {lab=div_c}
N 400 40 460 40 {lab=br_p}
N 460 40 460 320 {lab=br_p}
N 460 320 1080 320 {lab=br_p}
N 1080 320 1120 320 {lab=br_p}
N 1120 320 1280 320 {lab=br_p}
N 1280 320 1320 320 {lab=br_p}
N 1120 320 1120 340 {lab=br_p}
N 960 0 1000 0 {lab=br_c}
N 1000 0 1080 0 {lab=br_c}
N 1080 0 1260 0 {lab=br_c}
N 1260 0 1320 0 {lab=br_c}
N 1380 0 1420 0 {lab=in_c}
N 1420 0 1520 0 {lab=in_c}
N 1520 0 1600 0 {lab=in_c}
N 1600 0 1660 0 {lab=in_c}
N 1720 -80 1720 -60 {lab=vcc}
N 1720 240 1720 260 {lab=vcc}
N 140 660 140 680 {lab=vcc}
N 1760 -80 1760 -60 {lab=bias_c}
N 620 660 620 680 {lab=bias_c}
N 1800 -80 1800 -60 {lab=cb}
N 1800 240 1800 260 {lab=cb}
N 700 660 700 680 {lab=cb}
N 1860 0 1900 0 {lab=col_c}
N 1900 0 2000 0 {lab=col_c}
N 2000 0 2080 0 {lab=col_c}
N 2080 0 2140 0 {lab=col_c}
N 2340 0 2380 0 {lab=trap_c}
N 2380 0 2480 0 {lab=trap_c}
N 2480 0 2560 0 {lab=trap_c}
N 2560 0 2620 0 {lab=trap_c}
N 2820 0 2860 0 {lab=cn}
N 2860 0 2940 0 {lab=cn}
N 2940 0 3020 0 {lab=cn}
N 3020 0 3060 0 {lab=cn}
N 2820 420 2860 420 {lab=cn}
N 2860 0 2860 420 {lab=cn}
N 1380 320 1440 320 {lab=in_p}
N 1440 320 1520 320 {lab=in_p}
N 1520 320 1620 320 {lab=in_p}
N 1620 320 1660 320 {lab=in_p}
N 1760 240 1760 260 {lab=bias_p}
N 660 660 660 680 {lab=bias_p}
N 1860 320 1920 320 {lab=col_p}
N 1920 320 2000 320 {lab=col_p}
N 2000 320 2100 320 {lab=col_p}
N 2100 320 2140 320 {lab=col_p}
N 2340 320 2400 320 {lab=trap_p}
N 2400 320 2480 320 {lab=trap_p}
N 2480 320 2580 320 {lab=trap_p}
N 2580 320 2580 420 {lab=trap_p}
N 2580 420 2620 420 {lab=trap_p}
N 3260 0 3300 0 {lab=out}
N 3300 0 3380 0 {lab=out}
N 3380 0 3460 0 {lab=out}
N 3460 0 3500 0 {lab=out}
N 3560 0 3600 0 {lab=rfout}
N 3600 0 3780 0 {lab=rfout}
N 180 660 180 680 {lab=vdd_lv}
N 220 660 220 680 {lab=en}
N 260 660 260 680 {lab=iref}
N 300 660 300 680 {lab=c0}
N 340 660 340 680 {lab=c1}
N 380 660 380 680 {lab=c2}
N 420 660 420 680 {lab=c3}
N 460 660 460 680 {lab=p0}
N 500 660 500 680 {lab=p1}
N 540 660 540 680 {lab=p2}
N 580 660 580 680 {lab=p3}
N 0 920 0 940 {lab=gnd}
C {divider.sym} 300 0 0 0 {name=Xdivider}
C {gnd.sym} 300 100 0 0 {name=g1 lab=gnd}
C {tl1.sym} 860 0 0 0 {name=Xtl1}
C {gnd.sym} 860 60 0 0 {name=g2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1350 0 3 1 {name=Cblock_c model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {carrier.sym} 1760 0 0 0 {name=Xcarrier}
C {lab_pin.sym} 1720 -80 1 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1760 -80 1 0 {name=l4 sig_type=std_logic lab=bias_c}
C {lab_pin.sym} 1800 -80 1 0 {name=l5 sig_type=std_logic lab=cb}
C {gnd.sym} 1760 60 0 0 {name=g6 lab=gnd}
C {trap.sym} 2240 0 0 0 {name=Xtrap_c}
C {gnd.sym} 2240 60 0 0 {name=g7 lab=gnd}
C {carrier_inverter.sym} 2720 0 0 0 {name=Xinverter}
C {gnd.sym} 2720 60 0 0 {name=g8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1350 320 3 1 {name=Cblock_p model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {peaking.sym} 1760 320 0 0 {name=Xpeaking}
C {lab_pin.sym} 1720 240 1 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1760 240 1 0 {name=l10 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1800 240 1 0 {name=l11 sig_type=std_logic lab=cb}
C {gnd.sym} 1760 380 0 0 {name=g12 lab=gnd}
C {trap.sym} 2240 320 0 0 {name=Xtrap_p}
C {gnd.sym} 2240 380 0 0 {name=g13 lab=gnd}
C {tl2.sym} 2720 420 0 0 {name=Xtl2}
C {gnd.sym} 2720 480 0 0 {name=g14 lab=gnd}
C {tl3.sym} 3160 0 0 0 {name=Xtl3}
C {gnd.sym} 3160 60 0 0 {name=g15 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3530 0 3 1 {name=Cblock_out model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 50 0 0 {name=Rbleed_c model=rppd w=5e-7 l=9.46e-6 b=0 m=1 body=gnd spiceprefix=X}
C {gnd.sym} 580 80 0 0 {name=g16 lab=gnd}
C {sg13g2_pr/rppd.sym} 1120 370 0 0 {name=Rbleed_p model=rppd w=5e-7 l=9.46e-6 b=0 m=1 body=gnd spiceprefix=X}
C {gnd.sym} 1120 400 0 0 {name=g17 lab=gnd}
C {lab_wire.sym} 540 0 0 0 {name=w_div_c sig_type=std_logic lab=div_c}
C {lab_wire.sym} 1080 320 0 0 {name=w_br_p sig_type=std_logic lab=br_p}
C {lab_wire.sym} 1080 0 0 0 {name=w_br_c sig_type=std_logic lab=br_c}
C {lab_wire.sym} 1520 320 0 0 {name=w_in_p sig_type=std_logic lab=in_p}
C {lab_wire.sym} 1520 0 0 0 {name=w_in_c sig_type=std_logic lab=in_c}
C {lab_wire.sym} 2000 320 0 0 {name=w_col_p sig_type=std_logic lab=col_p}
C {lab_wire.sym} 2000 0 0 0 {name=w_col_c sig_type=std_logic lab=col_c}
C {lab_wire.sym} 2480 320 0 0 {name=w_trap_p sig_type=std_logic lab=trap_p}
C {lab_wire.sym} 2480 0 0 0 {name=w_trap_c sig_type=std_logic lab=trap_c}
C {lab_wire.sym} 2940 0 0 0 {name=w_cn sig_type=std_logic lab=cn}
C {lab_wire.sym} 3380 0 0 0 {name=w_out sig_type=std_logic lab=out}
C {bias_dac.sym} 420 740 0 0 {name=Xbias}
C {lab_pin.sym} 140 660 1 0 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 660 1 0 {name=l19 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 220 660 1 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 660 1 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 660 1 0 {name=l22 sig_type=std_logic lab=c0}
C {lab_pin.sym} 340 660 1 0 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 660 1 0 {name=l24 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 660 1 0 {name=l25 sig_type=std_logic lab=c3}
C {lab_pin.sym} 460 660 1 0 {name=l26 sig_type=std_logic lab=p0}
C {lab_pin.sym} 500 660 1 0 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 660 1 0 {name=l28 sig_type=std_logic lab=p2}
C {lab_pin.sym} 580 660 1 0 {name=l29 sig_type=std_logic lab=p3}
C {lab_pin.sym} 620 660 1 0 {name=l30 sig_type=std_logic lab=bias_c}
C {lab_pin.sym} 660 660 1 0 {name=l31 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 700 660 1 0 {name=l32 sig_type=std_logic lab=cb}
C {gnd.sym} 420 800 0 0 {name=g33 lab=gnd}
C {gnd.sym} 0 940 0 0 {name=g34 lab=gnd}
