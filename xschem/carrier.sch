v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 2960 0 0 0 {name=p_out lab=out}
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
N 960 100 1000 100 {lab=bias}
N 1000 100 1060 100 {lab=bias}
N 1060 100 1220 100 {lab=bias}
N 1220 100 1380 100 {lab=bias}
N 1380 100 1540 100 {lab=bias}
N 1540 100 1700 100 {lab=bias}
N 1700 100 1860 100 {lab=bias}
N 960 0 960 100 {lab=bias}
N 820 -160 820 0 {lab=bias}
N 1100 30 1120 30 {lab=gnd}
N 1260 30 1280 30 {lab=gnd}
N 1420 30 1440 30 {lab=gnd}
N 1580 30 1600 30 {lab=gnd}
N 1740 30 1760 30 {lab=gnd}
N 1900 30 1920 30 {lab=gnd}
N 2280 30 2300 30 {lab=gnd}
N 2440 30 2460 30 {lab=gnd}
N 2600 30 2620 30 {lab=gnd}
N 2830 -80 2850 -80 {lab=gnd}
N 0 360 0 380 {lab=gnd}
N 1100 0 1260 0 {lab=mid}
N 1260 0 1420 0 {lab=mid}
N 1420 0 1580 0 {lab=mid}
N 1580 0 1740 0 {lab=mid}
N 1740 0 1900 0 {lab=mid}
N 1900 0 1940 0 {lab=mid}
N 1940 0 1980 0 {lab=mid}
N 1980 0 2060 0 {lab=mid}
N 2060 0 2140 0 {lab=mid}
N 2280 60 2280 100 {lab=mid}
N 2440 60 2440 100 {lab=mid}
N 2600 60 2600 100 {lab=mid}
N 2140 100 2180 100 {lab=mid}
N 2180 100 2280 100 {lab=mid}
N 2280 100 2440 100 {lab=mid}
N 2440 100 2600 100 {lab=mid}
N 2140 0 2140 100 {lab=mid}
N 2220 30 2240 30 {lab=cb}
N 2380 30 2400 30 {lab=cb}
N 2540 30 2560 30 {lab=cb}
N 240 -400 240 -360 {lab=cb}
N 240 -360 280 -360 {lab=cb}
N 280 -360 280 -340 {lab=cb}
N 2280 0 2440 0 {lab=out}
N 2440 0 2600 0 {lab=out}
N 2600 0 2640 0 {lab=out}
N 2640 0 2680 0 {lab=out}
N 2680 0 2800 0 {lab=out}
N 2800 0 2960 0 {lab=out}
N 2800 -20 2800 0 {lab=out}
N 2800 -100 2800 -80 {lab=vcc}
N 40 -400 40 -360 {lab=vcc}
N 40 -360 80 -360 {lab=vcc}
N 80 -360 80 -340 {lab=vcc}
C {sg13g2_pr/inductor.sym} 330 0 3 1 {name=L1 device=inductor2 w=2e-6 s=2.1e-6 d=3.244e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 360 30 0 0 {name=g1 lab=gnd}
C {sg13g2_pr/rppd.sym} 630 0 3 1 {name=R1 model=rppd w=1.65e-5 l=5e-7 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 630 190 3 1 {name=C1 model=cap_cmim w=2.5655e-5 l=2.5655e-5 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 30 0 0 {name=QCE1a model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1100 60 0 0 {name=g2 lab=gnd}
C {gnd.sym} 1120 30 0 0 {name=g3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 30 0 0 {name=QCE1b model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1260 60 0 0 {name=g4 lab=gnd}
C {gnd.sym} 1280 30 0 0 {name=g5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 30 0 0 {name=QCE2a model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1420 60 0 0 {name=g6 lab=gnd}
C {gnd.sym} 1440 30 0 0 {name=g7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 30 0 0 {name=QCE2b model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1580 60 0 0 {name=g8 lab=gnd}
C {gnd.sym} 1600 30 0 0 {name=g9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1720 30 0 0 {name=QCE3a model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1740 60 0 0 {name=g10 lab=gnd}
C {gnd.sym} 1760 30 0 0 {name=g11 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1880 30 0 0 {name=QCE3b model=npn13G2 spiceprefix=X Nx=4}
C {gnd.sym} 1900 60 0 0 {name=g12 lab=gnd}
C {gnd.sym} 1920 30 0 0 {name=g13 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2260 30 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2220 30 0 0 {name=l14 sig_type=std_logic lab=cb}
C {gnd.sym} 2300 30 0 0 {name=g15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2420 30 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2380 30 0 0 {name=l16 sig_type=std_logic lab=cb}
C {gnd.sym} 2460 30 0 0 {name=g17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2580 30 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2540 30 0 0 {name=l18 sig_type=std_logic lab=cb}
C {gnd.sym} 2620 30 0 0 {name=g19 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=Cin model=cap_cmim w=1.1675e-5 l=1.1675e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g20 lab=gnd}
C {sg13g2_pr/inductor.sym} 2800 -50 2 1 {name=L2 device=inductor2 w=6e-6 s=2.1e-6 d=6.762e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 2850 -80 0 0 {name=g21 lab=gnd}
C {lab_pin.sym} 2800 -100 1 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 480 0 0 0 {name=w_x sig_type=std_logic lab=x}
C {lab_wire.sym} 2060 0 0 0 {name=w_mid sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 80 -310 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 80 -280 0 0 {name=g23 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 280 -310 0 0 {name=C2 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 280 -280 0 0 {name=g24 lab=gnd}
C {gnd.sym} 0 380 0 0 {name=g25 lab=gnd}
