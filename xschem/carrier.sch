v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 2400 0 0 0 {name=p_out lab=out}
C {iopin.sym} 40 -400 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 820 -160 0 0 {name=p_bias lab=bias}
C {iopin.sym} 240 -400 0 0 {name=p_cb lab=cb}
C {iopin.sym} 0 1270 0 0 {name=p_gnd lab=gnd}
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
N 1060 240 1060 310 {lab=bias}
N 1060 450 1060 520 {lab=bias}
N 1220 30 1220 100 {lab=bias}
N 1220 240 1220 310 {lab=bias}
N 1220 450 1220 520 {lab=bias}
N 1380 30 1380 100 {lab=bias}
N 1380 240 1380 310 {lab=bias}
N 1380 450 1380 520 {lab=bias}
N 1540 30 1540 100 {lab=bias}
N 1540 240 1540 310 {lab=bias}
N 1540 450 1540 520 {lab=bias}
N 960 100 1000 100 {lab=bias}
N 1000 100 1060 100 {lab=bias}
N 1060 100 1220 100 {lab=bias}
N 1220 100 1380 100 {lab=bias}
N 1380 100 1540 100 {lab=bias}
N 960 0 960 100 {lab=bias}
N 960 100 960 310 {lab=bias}
N 960 310 960 520 {lab=bias}
N 960 310 1000 310 {lab=bias}
N 1000 310 1060 310 {lab=bias}
N 1060 310 1220 310 {lab=bias}
N 1220 310 1380 310 {lab=bias}
N 1380 310 1540 310 {lab=bias}
N 960 520 1000 520 {lab=bias}
N 1000 520 1060 520 {lab=bias}
N 1060 520 1220 520 {lab=bias}
N 1220 520 1380 520 {lab=bias}
N 1380 520 1540 520 {lab=bias}
N 820 -160 820 0 {lab=bias}
N 1100 30 1120 30 {lab=gnd}
N 1260 30 1280 30 {lab=gnd}
N 1420 30 1440 30 {lab=gnd}
N 1580 30 1600 30 {lab=gnd}
N 2040 30 2060 30 {lab=gnd}
N 1100 240 1120 240 {lab=gnd}
N 1260 240 1280 240 {lab=gnd}
N 1420 240 1440 240 {lab=gnd}
N 1580 240 1600 240 {lab=gnd}
N 1100 450 1120 450 {lab=gnd}
N 1260 450 1280 450 {lab=gnd}
N 1420 450 1440 450 {lab=gnd}
N 1580 450 1600 450 {lab=gnd}
N 2040 780 2060 780 {lab=gnd}
N 2040 1110 2060 1110 {lab=gnd}
N 2270 -80 2290 -80 {lab=gnd}
N 0 1270 0 1290 {lab=gnd}
N 1100 0 1260 0 {lab=mid1}
N 1260 0 1420 0 {lab=mid1}
N 1420 0 1580 0 {lab=mid1}
N 1580 0 1620 0 {lab=mid1}
N 1620 0 1660 0 {lab=mid1}
N 1660 0 1780 0 {lab=mid1}
N 1780 0 1860 0 {lab=mid1}
N 2040 60 2040 100 {lab=mid1}
N 1860 100 1940 100 {lab=mid1}
N 1940 100 2040 100 {lab=mid1}
N 1860 0 1860 100 {lab=mid1}
N 1100 210 1260 210 {lab=mid2}
N 1260 210 1420 210 {lab=mid2}
N 1420 210 1580 210 {lab=mid2}
N 1580 210 1620 210 {lab=mid2}
N 1620 210 1680 210 {lab=mid2}
N 1680 210 1680 650 {lab=mid2}
N 2040 810 2040 850 {lab=mid2}
N 1880 850 1940 850 {lab=mid2}
N 1940 850 2040 850 {lab=mid2}
N 1880 650 1880 850 {lab=mid2}
N 1680 650 1780 650 {lab=mid2}
N 1780 650 1880 650 {lab=mid2}
N 1100 420 1260 420 {lab=mid3}
N 1260 420 1420 420 {lab=mid3}
N 1420 420 1580 420 {lab=mid3}
N 1580 420 1620 420 {lab=mid3}
N 1620 420 1700 420 {lab=mid3}
N 1700 420 1700 980 {lab=mid3}
N 2040 1140 2040 1180 {lab=mid3}
N 1900 1180 1940 1180 {lab=mid3}
N 1940 1180 2040 1180 {lab=mid3}
N 1900 980 1900 1180 {lab=mid3}
N 1700 980 1780 980 {lab=mid3}
N 1780 980 1900 980 {lab=mid3}
N 1980 30 2000 30 {lab=cb}
N 1980 780 2000 780 {lab=cb}
N 1980 1110 2000 1110 {lab=cb}
N 240 -400 240 -360 {lab=cb}
N 240 -360 280 -360 {lab=cb}
N 280 -360 440 -360 {lab=cb}
N 440 -360 600 -360 {lab=cb}
N 280 -360 280 -340 {lab=cb}
N 440 -360 440 -340 {lab=cb}
N 600 -360 600 -340 {lab=cb}
N 2040 0 2080 0 {lab=out}
N 2080 0 2120 0 {lab=out}
N 2120 0 2240 0 {lab=out}
N 2240 0 2400 0 {lab=out}
N 2040 750 2080 750 {lab=out}
N 2080 750 2120 750 {lab=out}
N 2120 0 2120 750 {lab=out}
N 2120 750 2120 1080 {lab=out}
N 2040 1080 2080 1080 {lab=out}
N 2080 1080 2120 1080 {lab=out}
N 2240 -20 2240 0 {lab=out}
N 2240 -100 2240 -80 {lab=vcc}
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
C {sg13g2_pr/npn13G2.sym} 1080 240 0 0 {name=QCE2a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 270 0 0 {name=g10 lab=gnd}
C {gnd.sym} 1120 240 0 0 {name=g11 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 240 0 0 {name=QCE2b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 270 0 0 {name=g12 lab=gnd}
C {gnd.sym} 1280 240 0 0 {name=g13 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 240 0 0 {name=QCE2c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 270 0 0 {name=g14 lab=gnd}
C {gnd.sym} 1440 240 0 0 {name=g15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 240 0 0 {name=QCE2d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 270 0 0 {name=g16 lab=gnd}
C {gnd.sym} 1600 240 0 0 {name=g17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 450 0 0 {name=QCE3a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 480 0 0 {name=g18 lab=gnd}
C {gnd.sym} 1120 450 0 0 {name=g19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 450 0 0 {name=QCE3b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 480 0 0 {name=g20 lab=gnd}
C {gnd.sym} 1280 450 0 0 {name=g21 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 450 0 0 {name=QCE3c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 480 0 0 {name=g22 lab=gnd}
C {gnd.sym} 1440 450 0 0 {name=g23 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 450 0 0 {name=QCE3d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 480 0 0 {name=g24 lab=gnd}
C {gnd.sym} 1600 450 0 0 {name=g25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2020 30 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1980 30 0 0 {name=l26 sig_type=std_logic lab=cb}
C {gnd.sym} 2060 30 0 0 {name=g27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2020 780 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1980 780 0 0 {name=l28 sig_type=std_logic lab=cb}
C {gnd.sym} 2060 780 0 0 {name=g29 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2020 1110 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1980 1110 0 0 {name=l30 sig_type=std_logic lab=cb}
C {gnd.sym} 2060 1110 0 0 {name=g31 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=Cin model=cap_cmim w=1.1715e-5 l=1.1715e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g32 lab=gnd}
C {sg13g2_pr/inductor.sym} 2240 -50 2 1 {name=L2 device=inductor2 w=6e-6 s=2.1e-6 d=6.831e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 2290 -80 0 0 {name=g33 lab=gnd}
C {lab_pin.sym} 2240 -100 1 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 480 0 0 0 {name=w_x sig_type=std_logic lab=x}
C {lab_wire.sym} 1780 0 0 0 {name=w_mid1 sig_type=std_logic lab=mid1}
C {lab_wire.sym} 1780 650 0 0 {name=w_mid2 sig_type=std_logic lab=mid2}
C {lab_wire.sym} 1780 980 0 0 {name=w_mid3 sig_type=std_logic lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 80 -310 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 80 -280 0 0 {name=g35 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 280 -310 0 0 {name=CCB1 model=cap_cmim w=2.103e-5 l=2.103e-5 m=1 spiceprefix=X}
C {gnd.sym} 280 -280 0 0 {name=g36 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 -310 0 0 {name=CCB2 model=cap_cmim w=2.103e-5 l=2.103e-5 m=1 spiceprefix=X}
C {gnd.sym} 440 -280 0 0 {name=g37 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -310 0 0 {name=CCB3 model=cap_cmim w=2.103e-5 l=2.103e-5 m=1 spiceprefix=X}
C {gnd.sym} 600 -280 0 0 {name=g38 lab=gnd}
C {gnd.sym} 0 1290 0 0 {name=g39 lab=gnd}
