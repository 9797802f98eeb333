v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 3920 0 0 0 {name=p_out lab=out}
C {iopin.sym} 40 -400 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 820 -160 0 0 {name=p_bias lab=bias}
C {iopin.sym} 240 -400 0 0 {name=p_cb lab=cb}
C {iopin.sym} 0 360 0 0 {name=p_gnd lab=gnd}
N 0 0 120 0 {lab=in}
N 120 0 260 0 {lab=in}
N 260 0 300 0 {lab=in}
N 120 0 120 20 {lab=in}
N 360 0 400 0 {lab=x}
N 400 0 480 0 {lab=x}
N 480 0 560 0 {lab=x}
N 560 0 600 0 {lab=x}
N 560 0 560 190 {lab=x}
N 560 190 600 190 {lab=x}
N 660 0 700 0 {lab=bias}
N 700 0 820 0 {lab=bias}
N 820 0 960 0 {lab=bias}
N 660 190 700 190 {lab=bias}
N 700 0 700 190 {lab=bias}
N 1060 30 1060 100 {lab=bias}
N 1220 30 1220 100 {lab=bias}
N 1380 30 1380 100 {lab=bias}
N 1540 30 1540 100 {lab=bias}
N 1700 30 1700 100 {lab=bias}
N 1860 30 1860 100 {lab=bias}
N 2020 30 2020 100 {lab=bias}
N 2180 30 2180 100 {lab=bias}
N 2340 30 2340 100 {lab=bias}
N 2500 30 2500 100 {lab=bias}
N 2660 30 2660 100 {lab=bias}
N 2820 30 2820 100 {lab=bias}
N 960 100 1000 100 {lab=bias}
N 1000 100 1060 100 {lab=bias}
N 1060 100 1220 100 {lab=bias}
N 1220 100 1380 100 {lab=bias}
N 1380 100 1540 100 {lab=bias}
N 1540 100 1700 100 {lab=bias}
N 1700 100 1860 100 {lab=bias}
N 1860 100 2020 100 {lab=bias}
N 2020 100 2180 100 {lab=bias}
N 2180 100 2340 100 {lab=bias}
N 2340 100 2500 100 {lab=bias}
N 2500 100 2660 100 {lab=bias}
N 2660 100 2820 100 {lab=bias}
N 960 0 960 100 {lab=bias}
N 820 -160 820 0 {lab=bias}
N 1100 30 1120 30 {lab=gnd}
N 1260 30 1280 30 {lab=gnd}
N 1420 30 1440 30 {lab=gnd}
N 1580 30 1600 30 {lab=gnd}
N 1740 30 1760 30 {lab=gnd}
N 1900 30 1920 30 {lab=gnd}
N 2060 30 2080 30 {lab=gnd}
N 2220 30 2240 30 {lab=gnd}
N 2380 30 2400 30 {lab=gnd}
N 2540 30 2560 30 {lab=gnd}
N 2700 30 2720 30 {lab=gnd}
N 2860 30 2880 30 {lab=gnd}
N 3240 30 3260 30 {lab=gnd}
N 3400 30 3420 30 {lab=gnd}
N 3560 30 3580 30 {lab=gnd}
N 3790 -80 3810 -80 {lab=gnd}
N 0 360 0 380 {lab=gnd}
N 1100 0 1260 0 {lab=mid}
N 1260 0 1420 0 {lab=mid}
N 1420 0 1580 0 {lab=mid}
N 1580 0 1740 0 {lab=mid}
N 1740 0 1900 0 {lab=mid}
N 1900 0 2060 0 {lab=mid}
N 2060 0 2220 0 {lab=mid}
N 2220 0 2380 0 {lab=mid}
N 2380 0 2540 0 {lab=mid}
N 2540 0 2700 0 {lab=mid}
N 2700 0 2860 0 {lab=mid}
N 2860 0 2900 0 {lab=mid}
N 2900 0 2940 0 {lab=mid}
N 2940 0 3020 0 {lab=mid}
N 3020 0 3100 0 {lab=mid}
N 3240 60 3240 100 {lab=mid}
N 3400 60 3400 100 {lab=mid}
N 3560 60 3560 100 {lab=mid}
N 3100 100 3140 100 {lab=mid}
N 3140 100 3240 100 {lab=mid}
N 3240 100 3400 100 {lab=mid}
N 3400 100 3560 100 {lab=mid}
N 3100 0 3100 100 {lab=mid}
N 3180 30 3200 30 {lab=cb}
N 3340 30 3360 30 {lab=cb}
N 3500 30 3520 30 {lab=cb}
N 240 -400 240 -360 {lab=cb}
N 240 -360 280 -360 {lab=cb}
N 280 -360 280 -340 {lab=cb}
N 3240 0 3400 0 {lab=out}
N 3400 0 3560 0 {lab=out}
N 3560 0 3600 0 {lab=out}
N 3600 0 3640 0 {lab=out}
N 3640 0 3760 0 {lab=out}
N 3760 0 3920 0 {lab=out}
N 3760 -20 3760 0 {lab=out}
N 3760 -100 3760 -80 {lab=vcc}
N 40 -400 40 -360 {lab=vcc}
N 40 -360 80 -360 {lab=vcc}
N 80 -360 80 -340 {lab=vcc}
C {sg13g2_pr/inductor.sym} 330 0 3 1 {name=L1 device=inductor2 w=2e-6 s=2.1e-6 d=3.171e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 360 30 0 0 {name=g1 lab=gnd}
C {sg13g2_pr/rppd.sym} 630 0 3 1 {name=R1 model=rppd w=1.75e-5 l=5.1e-7 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 630 190 3 1 {name=C1 model=cap_cmim w=2.625e-5 l=2.625e-5 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 30 0 0 {name=QCE1a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 60 0 0 {name=g2 lab=gnd}
C {gnd.sym} 1120 30 0 0 {name=g3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 30 0 0 {name=QCE1b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 60 0 0 {name=g4 lab=gnd}
C {gnd.sym} 1280 30 0 0 {name=g5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 30 0 0 {name=QCE1c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 60 0 0 {name=g6 lab=gnd}
C {gnd.sym} 1440 30 0 0 {name=g7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 30 0 0 {name=QCE1d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 60 0 0 {name=g8 lab=gnd}
C {gnd.sym} 1600 30 0 0 {name=g9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1720 30 0 0 {name=QCE2a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1740 60 0 0 {name=g10 lab=gnd}
C {gnd.sym} 1760 30 0 0 {name=g11 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1880 30 0 0 {name=QCE2b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1900 60 0 0 {name=g12 lab=gnd}
C {gnd.sym} 1920 30 0 0 {name=g13 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2040 30 0 0 {name=QCE2c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2060 60 0 0 {name=g14 lab=gnd}
C {gnd.sym} 2080 30 0 0 {name=g15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 30 0 0 {name=QCE2d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2220 60 0 0 {name=g16 lab=gnd}
C {gnd.sym} 2240 30 0 0 {name=g17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2360 30 0 0 {name=QCE3a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2380 60 0 0 {name=g18 lab=gnd}
C {gnd.sym} 2400 30 0 0 {name=g19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2520 30 0 0 {name=QCE3b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2540 60 0 0 {name=g20 lab=gnd}
C {gnd.sym} 2560 30 0 0 {name=g21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2680 30 0 0 {name=QCE3c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2700 60 0 0 {name=g22 lab=gnd}
C {gnd.sym} 2720 30 0 0 {name=g23 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2840 30 0 0 {name=QCE3d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 2860 60 0 0 {name=g24 lab=gnd}
C {gnd.sym} 2880 30 0 0 {name=g25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3220 30 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3180 30 0 0 {name=l26 sig_type=std_logic lab=cb}
C {gnd.sym} 3260 30 0 0 {name=g27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3380 30 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3340 30 0 0 {name=l28 sig_type=std_logic lab=cb}
C {gnd.sym} 3420 30 0 0 {name=g29 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3540 30 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3500 30 0 0 {name=l30 sig_type=std_logic lab=cb}
C {gnd.sym} 3580 30 0 0 {name=g31 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=Cin model=cap_cmim w=1.1715e-5 l=1.1715e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g32 lab=gnd}
C {sg13g2_pr/inductor.sym} 3760 -50 2 1 {name=L2 device=inductor2 w=6e-6 s=2.1e-6 d=6.831e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 3810 -80 0 0 {name=g33 lab=gnd}
C {lab_pin.sym} 3760 -100 1 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 480 0 0 0 {name=w_x sig_type=std_logic lab=x}
C {lab_wire.sym} 3020 0 0 0 {name=w_mid sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 80 -310 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 80 -280 0 0 {name=g35 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 280 -310 0 0 {name=C2 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 280 -280 0 0 {name=g36 lab=gnd}
C {gnd.sym} 0 380 0 0 {name=g37 lab=gnd}
