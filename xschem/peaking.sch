v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {opin.sym} 6320 0 0 0 {name=p_out lab=out}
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
N 2980 30 2980 100 {lab=bias}
N 3140 30 3140 100 {lab=bias}
N 3300 30 3300 100 {lab=bias}
N 3460 30 3460 100 {lab=bias}
N 3620 30 3620 100 {lab=bias}
N 3780 30 3780 100 {lab=bias}
N 3940 30 3940 100 {lab=bias}
N 4100 30 4100 100 {lab=bias}
N 4260 30 4260 100 {lab=bias}
N 4420 30 4420 100 {lab=bias}
N 4580 30 4580 100 {lab=bias}
N 4740 30 4740 100 {lab=bias}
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
N 2820 100 2980 100 {lab=bias}
N 2980 100 3140 100 {lab=bias}
N 3140 100 3300 100 {lab=bias}
N 3300 100 3460 100 {lab=bias}
N 3460 100 3620 100 {lab=bias}
N 3620 100 3780 100 {lab=bias}
N 3780 100 3940 100 {lab=bias}
N 3940 100 4100 100 {lab=bias}
N 4100 100 4260 100 {lab=bias}
N 4260 100 4420 100 {lab=bias}
N 4420 100 4580 100 {lab=bias}
N 4580 100 4740 100 {lab=bias}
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
N 3020 30 3040 30 {lab=gnd}
N 3180 30 3200 30 {lab=gnd}
N 3340 30 3360 30 {lab=gnd}
N 3500 30 3520 30 {lab=gnd}
N 3660 30 3680 30 {lab=gnd}
N 3820 30 3840 30 {lab=gnd}
N 3980 30 4000 30 {lab=gnd}
N 4140 30 4160 30 {lab=gnd}
N 4300 30 4320 30 {lab=gnd}
N 4460 30 4480 30 {lab=gnd}
N 4620 30 4640 30 {lab=gnd}
N 4780 30 4800 30 {lab=gnd}
N 5160 30 5180 30 {lab=gnd}
N 5320 30 5340 30 {lab=gnd}
N 5480 30 5500 30 {lab=gnd}
N 5640 30 5660 30 {lab=gnd}
N 5800 30 5820 30 {lab=gnd}
N 5960 30 5980 30 {lab=gnd}
N 6190 -80 6210 -80 {lab=gnd}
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
N 2860 0 3020 0 {lab=mid}
N 3020 0 3180 0 {lab=mid}
N 3180 0 3340 0 {lab=mid}
N 3340 0 3500 0 {lab=mid}
N 3500 0 3660 0 {lab=mid}
N 3660 0 3820 0 {lab=mid}
N 3820 0 3980 0 {lab=mid}
N 3980 0 4140 0 {lab=mid}
N 4140 0 4300 0 {lab=mid}
N 4300 0 4460 0 {lab=mid}
N 4460 0 4620 0 {lab=mid}
N 4620 0 4780 0 {lab=mid}
N 4780 0 4820 0 {lab=mid}
N 4820 0 4860 0 {lab=mid}
N 4860 0 4940 0 {lab=mid}
N 4940 0 5020 0 {lab=mid}
N 5160 60 5160 100 {lab=mid}
N 5320 60 5320 100 {lab=mid}
N 5480 60 5480 100 {lab=mid}
N 5640 60 5640 100 {lab=mid}
N 5800 60 5800 100 {lab=mid}
N 5960 60 5960 100 {lab=mid}
N 5020 100 5060 100 {lab=mid}
N 5060 100 5160 100 {lab=mid}
N 5160 100 5320 100 {lab=mid}
N 5320 100 5480 100 {lab=mid}
N 5480 100 5640 100 {lab=mid}
N 5640 100 5800 100 {lab=mid}
N 5800 100 5960 100 {lab=mid}
N 5020 0 5020 100 {lab=mid}
N 5100 30 5120 30 {lab=cb}
N 5260 30 5280 30 {lab=cb}
N 5420 30 5440 30 {lab=cb}
N 5580 30 5600 30 {lab=cb}
N 5740 30 5760 30 {lab=cb}
N 5900 30 5920 30 {lab=cb}
N 240 -400 240 -360 {lab=cb}
N 240 -360 280 -360 {lab=cb}
N 280 -360 280 -340 {lab=cb}
N 5160 0 5320 0 {lab=out}
N 5320 0 5480 0 {lab=out}
N 5480 0 5640 0 {lab=out}
N 5640 0 5800 0 {lab=out}
N 5800 0 5960 0 {lab=out}
N 5960 0 6000 0 {lab=out}
N 6000 0 6040 0 {lab=out}
N 6040 0 6160 0 {lab=out}
N 6160 0 6320 0 {lab=out}
N 6160 -20 6160 0 {lab=out}
N 6160 -100 6160 -80 {lab=vcc}
N 40 -400 40 -360 {lab=vcc}
N 40 -360 80 -360 {lab=vcc}
N 80 -360 80 -340 {lab=vcc}
C {sg13g2_pr/inductor.sym} 330 0 3 1 {name=L1 device=inductor2 w=2e-6 s=2.1e-6 d=9.144e-5 nr_r=1 m=1 spiceprefix=X}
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
C {sg13g2_pr/npn13G2.sym} 3000 30 0 0 {name=QCE4a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3020 60 0 0 {name=g26 lab=gnd}
C {gnd.sym} 3040 30 0 0 {name=g27 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3160 30 0 0 {name=QCE4b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3180 60 0 0 {name=g28 lab=gnd}
C {gnd.sym} 3200 30 0 0 {name=g29 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3320 30 0 0 {name=QCE4c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3340 60 0 0 {name=g30 lab=gnd}
C {gnd.sym} 3360 30 0 0 {name=g31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3480 30 0 0 {name=QCE4d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3500 60 0 0 {name=g32 lab=gnd}
C {gnd.sym} 3520 30 0 0 {name=g33 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3640 30 0 0 {name=QCE5a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3660 60 0 0 {name=g34 lab=gnd}
C {gnd.sym} 3680 30 0 0 {name=g35 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3800 30 0 0 {name=QCE5b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3820 60 0 0 {name=g36 lab=gnd}
C {gnd.sym} 3840 30 0 0 {name=g37 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3960 30 0 0 {name=QCE5c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 3980 60 0 0 {name=g38 lab=gnd}
C {gnd.sym} 4000 30 0 0 {name=g39 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4120 30 0 0 {name=QCE5d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 4140 60 0 0 {name=g40 lab=gnd}
C {gnd.sym} 4160 30 0 0 {name=g41 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4280 30 0 0 {name=QCE6a model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 4300 60 0 0 {name=g42 lab=gnd}
C {gnd.sym} 4320 30 0 0 {name=g43 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4440 30 0 0 {name=QCE6b model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 4460 60 0 0 {name=g44 lab=gnd}
C {gnd.sym} 4480 30 0 0 {name=g45 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4600 30 0 0 {name=QCE6c model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 4620 60 0 0 {name=g46 lab=gnd}
C {gnd.sym} 4640 30 0 0 {name=g47 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4760 30 0 0 {name=QCE6d model=npn13G2 spiceprefix=X Nx=2}
C {gnd.sym} 4780 60 0 0 {name=g48 lab=gnd}
C {gnd.sym} 4800 30 0 0 {name=g49 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5140 30 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5100 30 0 0 {name=l50 sig_type=std_logic lab=cb}
C {gnd.sym} 5180 30 0 0 {name=g51 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5300 30 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5260 30 0 0 {name=l52 sig_type=std_logic lab=cb}
C {gnd.sym} 5340 30 0 0 {name=g53 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5460 30 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5420 30 0 0 {name=l54 sig_type=std_logic lab=cb}
C {gnd.sym} 5500 30 0 0 {name=g55 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5620 30 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5580 30 0 0 {name=l56 sig_type=std_logic lab=cb}
C {gnd.sym} 5660 30 0 0 {name=g57 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5780 30 0 0 {name=QCB5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5740 30 0 0 {name=l58 sig_type=std_logic lab=cb}
C {gnd.sym} 5820 30 0 0 {name=g59 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5940 30 0 0 {name=QCB6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 5900 30 0 0 {name=l60 sig_type=std_logic lab=cb}
C {gnd.sym} 5980 30 0 0 {name=g61 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 50 0 0 {name=Cin model=cap_cmim w=1.1405e-5 l=1.1405e-5 m=1 spiceprefix=X}
C {gnd.sym} 120 80 0 0 {name=g62 lab=gnd}
C {sg13g2_pr/inductor.sym} 6160 -50 2 1 {name=L2 device=inductor2 w=3e-6 s=2.1e-6 d=3.779e-5 nr_r=2 m=1 spiceprefix=X}
C {gnd.sym} 6210 -80 0 0 {name=g63 lab=gnd}
C {lab_pin.sym} 6160 -100 1 0 {name=l64 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 480 0 0 0 {name=w_x sig_type=std_logic lab=x}
C {lab_wire.sym} 4940 0 0 0 {name=w_mid sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} 80 -310 0 0 {name=C3 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 80 -280 0 0 {name=g65 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 280 -310 0 0 {name=C2 model=cap_cmim w=3.646e-5 l=3.646e-5 m=1 spiceprefix=X}
C {gnd.sym} 280 -280 0 0 {name=g66 lab=gnd}
C {gnd.sym} 0 380 0 0 {name=g67 lab=gnd}
