v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 2520 0 0 0 {name=p_out lab=out}
C {iopin.sym} 40 -400 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 820 -160 0 0 {name=p_bias lab=bias}
C {iopin.sym} 240 -400 0 0 {name=p_cb lab=cb}
C {iopin.sym} 0 2890 0 0 {name=p_gnd lab=gnd}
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
N 1060 660 1060 730 {lab=bias}
N 1060 870 1060 940 {lab=bias}
N 1060 1080 1060 1150 {lab=bias}
N 1220 30 1220 100 {lab=bias}
N 1220 240 1220 310 {lab=bias}
N 1220 450 1220 520 {lab=bias}
N 1220 660 1220 730 {lab=bias}
N 1220 870 1220 940 {lab=bias}
N 1220 1080 1220 1150 {lab=bias}
N 1380 30 1380 100 {lab=bias}
N 1380 240 1380 310 {lab=bias}
N 1380 450 1380 520 {lab=bias}
N 1380 660 1380 730 {lab=bias}
N 1380 870 1380 940 {lab=bias}
N 1380 1080 1380 1150 {lab=bias}
N 1540 30 1540 100 {lab=bias}
N 1540 240 1540 310 {lab=bias}
N 1540 450 1540 520 {lab=bias}
N 1540 660 1540 730 {lab=bias}
N 1540 870 1540 940 {lab=bias}
N 1540 1080 1540 1150 {lab=bias}
N 960 100 1000 100 {lab=bias}
N 1000 100 1060 100 {lab=bias}
N 1060 100 1220 100 {lab=bias}
N 1220 100 1380 100 {lab=bias}
N 1380 100 1540 100 {lab=bias}
N 960 0 960 100 {lab=bias}
N 960 100 960 310 {lab=bias}
N 960 310 960 520 {lab=bias}
N 960 520 960 730 {lab=bias}
N 960 730 960 940 {lab=bias}
N 960 940 960 1150 {lab=bias}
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
N 960 730 1000 730 {lab=bias}
N 1000 730 1060 730 {lab=bias}
N 1060 730 1220 730 {lab=bias}
N 1220 730 1380 730 {lab=bias}
N 1380 730 1540 730 {lab=bias}
N 960 940 1000 940 {lab=bias}
N 1000 940 1060 940 {lab=bias}
N 1060 940 1220 940 {lab=bias}
N 1220 940 1380 940 {lab=bias}
N 1380 940 1540 940 {lab=bias}
N 960 1150 1000 1150 {lab=bias}
N 1000 1150 1060 1150 {lab=bias}
N 1060 1150 1220 1150 {lab=bias}
N 1220 1150 1380 1150 {lab=bias}
N 1380 1150 1540 1150 {lab=bias}
N 820 -160 820 0 {lab=bias}
N 1100 30 1120 30 {lab=gnd}
N 1260 30 1280 30 {lab=gnd}
N 1420 30 1440 30 {lab=gnd}
N 1580 30 1600 30 {lab=gnd}
N 2160 30 2180 30 {lab=gnd}
N 1100 240 1120 240 {lab=gnd}
N 1260 240 1280 240 {lab=gnd}
N 1420 240 1440 240 {lab=gnd}
N 1580 240 1600 240 {lab=gnd}
N 1100 450 1120 450 {lab=gnd}
N 1260 450 1280 450 {lab=gnd}
N 1420 450 1440 450 {lab=gnd}
N 1580 450 1600 450 {lab=gnd}
N 1100 660 1120 660 {lab=gnd}
N 1260 660 1280 660 {lab=gnd}
N 1420 660 1440 660 {lab=gnd}
N 1580 660 1600 660 {lab=gnd}
N 1100 870 1120 870 {lab=gnd}
N 1260 870 1280 870 {lab=gnd}
N 1420 870 1440 870 {lab=gnd}
N 1580 870 1600 870 {lab=gnd}
N 1100 1080 1120 1080 {lab=gnd}
N 1260 1080 1280 1080 {lab=gnd}
N 1420 1080 1440 1080 {lab=gnd}
N 1580 1080 1600 1080 {lab=gnd}
N 2160 1410 2180 1410 {lab=gnd}
N 2160 1740 2180 1740 {lab=gnd}
N 2160 2070 2180 2070 {lab=gnd}
N 2160 2400 2180 2400 {lab=gnd}
N 2160 2730 2180 2730 {lab=gnd}
N 2390 -80 2410 -80 {lab=gnd}
N 0 2890 0 2910 {lab=gnd}
N 1100 0 1260 0 {lab=mid1}
N 1260 0 1420 0 {lab=mid1}
N 1420 0 1580 0 {lab=mid1}
N 1580 0 1620 0 {lab=mid1}
N 1620 0 1660 0 {lab=mid1}
N 1660 0 1840 0 {lab=mid1}
N 1840 0 1920 0 {lab=mid1}
N 2160 60 2160 100 {lab=mid1}
N 1920 100 2060 100 {lab=mid1}
N 2060 100 2160 100 {lab=mid1}
N 1920 0 1920 100 {lab=mid1}
N 1100 210 1260 210 {lab=mid2}
N 1260 210 1420 210 {lab=mid2}
N 1420 210 1580 210 {lab=mid2}
N 1580 210 1620 210 {lab=mid2}
N 1620 210 1680 210 {lab=mid2}
N 1680 210 1680 1280 {lab=mid2}
N 2160 1440 2160 1480 {lab=mid2}
N 1940 1480 2060 1480 {lab=mid2}
N 2060 1480 2160 1480 {lab=mid2}
N 1940 1280 1940 1480 {lab=mid2}
N 1680 1280 1840 1280 {lab=mid2}
N 1840 1280 1940 1280 {lab=mid2}
N 1100 420 1260 420 {lab=mid3}
N 1260 420 1420 420 {lab=mid3}
N 1420 420 1580 420 {lab=mid3}
N 1580 420 1620 420 {lab=mid3}
N 1620 420 1700 420 {lab=mid3}
N 1700 420 1700 1610 {lab=mid3}
N 2160 1770 2160 1810 {lab=mid3}
N 1960 1810 2060 1810 {lab=mid3}
N 2060 1810 2160 1810 {lab=mid3}
N 1960 1610 1960 1810 {lab=mid3}
N 1700 1610 1840 1610 {lab=mid3}
N 1840 1610 1960 1610 {lab=mid3}
N 1100 630 1260 630 {lab=mid4}
N 1260 630 1420 630 {lab=mid4}
N 1420 630 1580 630 {lab=mid4}
N 1580 630 1620 630 {lab=mid4}
N 1620 630 1720 630 {lab=mid4}
N 1720 630 1720 1940 {lab=mid4}
N 2160 2100 2160 2140 {lab=mid4}
N 1980 2140 2060 2140 {lab=mid4}
N 2060 2140 2160 2140 {lab=mid4}
N 1980 1940 1980 2140 {lab=mid4}
N 1720 1940 1840 1940 {lab=mid4}
N 1840 1940 1980 1940 {lab=mid4}
N 1100 840 1260 840 {lab=mid5}
N 1260 840 1420 840 {lab=mid5}
N 1420 840 1580 840 {lab=mid5}
N 1580 840 1620 840 {lab=mid5}
N 1620 840 1740 840 {lab=mid5}
N 1740 840 1740 2270 {lab=mid5}
N 2160 2430 2160 2470 {lab=mid5}
N 2000 2470 2060 2470 {lab=mid5}
N 2060 2470 2160 2470 {lab=mid5}
N 2000 2270 2000 2470 {lab=mid5}
N 1740 2270 1840 2270 {lab=mid5}
N 1840 2270 2000 2270 {lab=mid5}
N 1100 1050 1260 1050 {lab=mid6}
N 1260 1050 1420 1050 {lab=mid6}
N 1420 1050 1580 1050 {lab=mid6}
N 1580 1050 1620 1050 {lab=mid6}
N 1620 1050 1760 1050 {lab=mid6}
N 1760 1050 1760 2600 {lab=mid6}
N 2160 2760 2160 2800 {lab=mid6}
N 2020 2800 2060 2800 {lab=mid6}
N 2060 2800 2160 2800 {lab=mid6}
N 2020 2600 2020 2800 {lab=mid6}
N 1760 2600 1840 2600 {lab=mid6}
N 1840 2600 2020 2600 {lab=mid6}
N 2100 30 2120 30 {lab=cb}
N 2100 1410 2120 1410 {lab=cb}
N 2100 1740 2120 1740 {lab=cb}
N 2100 2070 2120 2070 {lab=cb}
N 2100 2400 2120 2400 {lab=cb}
N 2100 2730 2120 2730 {lab=cb}
N 240 -400 240 -360 {lab=cb}
N 240 -360 280 -360 {lab=cb}
N 280 -360 440 -360 {lab=cb}
N 440 -360 600 -360 {lab=cb}
N 600 -360 760 -360 {lab=cb}
N 760 -360 920 -360 {lab=cb}
N 920 -360 1080 -360 {lab=cb}
N 280 -360 280 -340 {lab=cb}
N 440 -360 440 -340 {lab=cb}
N 600 -360 600 -340 {lab=cb}
N 760 -360 760 -340 {lab=cb}
N 920 -360 920 -340 {lab=cb}
N 1080 -360 1080 -340 {lab=cb}
N 2160 0 2200 0 {lab=out}
N 2200 0 2240 0 {lab=out}
N 2240 0 2360 0 {lab=out}
N 2360 0 2520 0 {lab=out}
N 2160 1380 2200 1380 {lab=out}
N 2200 1380 2240 1380 {lab=out}
N 2240 0 2240 1380 {lab=out}
N 2240 1380 2240 1710 {lab=out}
N 2240 1710 2240 2040 {lab=out}
N 2240 2040 2240 2370 {lab=out}
N 2240 2370 2240 2700 {lab=out}
N 2160 1710 2200 1710 {lab=out}
N 2200 1710 2240 1710 {lab=out}
N 2160 2040 2200 2040 {lab=out}
N 2200 2040 2240 2040 {lab=out}
N 2160 2370 2200 2370 {lab=out}
N 2200 2370 2240 2370 {lab=out}
N 2160 2700 2200 2700 {lab=out}
N 2200 2700 2240 2700 {lab=out}
N 2360 -20 2360 0 {lab=out}
N 2360 -100 2360 -80 {lab=vcc}
N 40 -400 40 -360 {lab=vcc}
N 40 -360 80 -360 {lab=vcc}
N 80 -360 80 -340 {lab=vcc}
C {sg13g2_pr/inductor.sym} 330 0 3 1 {name=L1 device=inductor2 w=2e-6 s=2.1e-6 d=2.867e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 360 30 0 0 {name=g1 lab=gnd}
C {sg13g2_pr/rppd.sym} 630 0 3 1 {name=R1 model=rppd w=2e-5 l=5e-7 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 630 190 3 1 {name=C1 model=cap_cmim w=2.825e-5 l=2.825e-5 m=1 spiceprefix=X}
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
C {sg13g2_pr/npn13G2.sym} 1080 660 0 0 {name=QCE4a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 690 0 0 {name=g26 lab=gnd}
C {gnd.sym} 1120 660 0 0 {name=g27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 660 0 0 {name=QCE4b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 690 0 0 {name=g28 lab=gnd}
C {gnd.sym} 1280 660 0 0 {name=g29 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 660 0 0 {name=QCE4c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 690 0 0 {name=g30 lab=gnd}
C {gnd.sym} 1440 660 0 0 {name=g31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 660 0 0 {name=QCE4d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 690 0 0 {name=g32 lab=gnd}
C {gnd.sym} 1600 660 0 0 {name=g33 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 870 0 0 {name=QCE5a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 900 0 0 {name=g34 lab=gnd}
C {gnd.sym} 1120 870 0 0 {name=g35 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 870 0 0 {name=QCE5b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 900 0 0 {name=g36 lab=gnd}
C {gnd.sym} 1280 870 0 0 {name=g37 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 870 0 0 {name=QCE5c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 900 0 0 {name=g38 lab=gnd}
C {gnd.sym} 1440 870 0 0 {name=g39 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 870 0 0 {name=QCE5d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 900 0 0 {name=g40 lab=gnd}
C {gnd.sym} 1600 870 0 0 {name=g41 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 1080 0 0 {name=QCE6a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1100 1110 0 0 {name=g42 lab=gnd}
C {gnd.sym} 1120 1080 0 0 {name=g43 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 1080 0 0 {name=QCE6b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1260 1110 0 0 {name=g44 lab=gnd}
C {gnd.sym} 1280 1080 0 0 {name=g45 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1080 0 0 {name=QCE6c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1420 1110 0 0 {name=g46 lab=gnd}
C {gnd.sym} 1440 1080 0 0 {name=g47 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 1080 0 0 {name=QCE6d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 1580 1110 0 0 {name=g48 lab=gnd}
C {gnd.sym} 1600 1080 0 0 {name=g49 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 30 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 30 0 0 {name=l50 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 30 0 0 {name=g51 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 1410 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 1410 0 0 {name=l52 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 1410 0 0 {name=g53 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 1740 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 1740 0 0 {name=l54 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 1740 0 0 {name=g55 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 2070 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 2070 0 0 {name=l56 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 2070 0 0 {name=g57 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 2400 0 0 {name=QCB5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 2400 0 0 {name=l58 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 2400 0 0 {name=g59 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2140 2730 0 0 {name=QCB6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2100 2730 0 0 {name=l60 sig_type=std_logic lab=cb}
C {gnd.sym} 2180 2730 0 0 {name=g61 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=Cin model=cap_cmim w=1.162e-5 l=1.162e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g62 lab=gnd}
C {sg13g2_pr/inductor.sym} 2360 -50 2 1 {name=L2 device=inductor2 w=3e-6 s=2.1e-6 d=3.779e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 2410 -80 0 0 {name=g63 lab=gnd}
C {lab_pin.sym} 2360 -100 1 0 {name=l64 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 480 0 0 0 {name=w_x sig_type=std_logic lab=x}
C {lab_wire.sym} 1840 0 0 0 {name=w_mid1 sig_type=std_logic lab=mid1}
C {lab_wire.sym} 1840 1280 0 0 {name=w_mid2 sig_type=std_logic lab=mid2}
C {lab_wire.sym} 1840 1610 0 0 {name=w_mid3 sig_type=std_logic lab=mid3}
C {lab_wire.sym} 1840 1940 0 0 {name=w_mid4 sig_type=std_logic lab=mid4}
C {lab_wire.sym} 1840 2270 0 0 {name=w_mid5 sig_type=std_logic lab=mid5}
C {lab_wire.sym} 1840 2600 0 0 {name=w_mid6 sig_type=std_logic lab=mid6}
C {sg13g2_pr/cap_cmim.sym} 80 -310 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 80 -280 0 0 {name=g65 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 280 -310 0 0 {name=CCB1 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 280 -280 0 0 {name=g66 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 -310 0 0 {name=CCB2 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 440 -280 0 0 {name=g67 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -310 0 0 {name=CCB3 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 600 -280 0 0 {name=g68 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 760 -310 0 0 {name=CCB4 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 760 -280 0 0 {name=g69 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 920 -310 0 0 {name=CCB5 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 920 -280 0 0 {name=g70 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1080 -310 0 0 {name=CCB6 model=cap_cmim w=1.4855e-5 l=1.4855e-5 m=1 spiceprefix=X}
C {gnd.sym} 1080 -280 0 0 {name=g71 lab=gnd}
C {gnd.sym} 0 2910 0 0 {name=g72 lab=gnd}
