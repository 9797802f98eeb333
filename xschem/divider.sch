v {xschem version=3.4.7 file_version=1.2 generator="bin/lengthsizer schematic build/ka_dpa/sizes.tcl, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p_rfin lab=rfin}
C {opin.sym} 1000 0 0 0 {name=p_out_c lab=out_c}
C {opin.sym} 1000 400 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} 0 500 0 0 {name=p_gnd lab=gnd}
N 0 0 160 0 {lab=rfin}
N 160 0 200 0 {lab=rfin}
N 260 0 300 0 {lab=mid}
N 300 0 380 0 {lab=mid}
N 380 0 420 0 {lab=mid}
N 420 0 560 0 {lab=mid}
N 560 0 600 0 {lab=mid}
N 560 0 560 190 {lab=mid}
N 560 190 600 190 {lab=mid}
N 420 0 420 20 {lab=mid}
N 660 0 700 0 {lab=out_c}
N 700 0 840 0 {lab=out_c}
N 840 0 1000 0 {lab=out_c}
N 840 0 840 20 {lab=out_c}
N 660 190 720 190 {lab=out_p}
N 720 190 720 400 {lab=out_p}
N 840 80 840 400 {lab=out_p}
N 720 400 840 400 {lab=out_p}
N 840 400 1000 400 {lab=out_p}
N 0 500 0 520 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 230 0 3 1 {name=C1 model=cap_cmim w=1.215e-5 l=1.215e-5 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 630 0 3 1 {name=C2 model=cap_cmim w=8.575e-6 l=8.575e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 630 190 3 1 {name=C3 model=cap_cmim w=8.575e-6 l=8.575e-6 m=1 spiceprefix=X}
C {sg13g2_pr/inductor.sym} 420 50 0 0 {name=L1 device=inductor2 w=1e-5 s=2.1e-6 d=6.099e-5 nr_r=1 m=1 spiceprefix=X}
C {gnd.sym} 450 80 0 0 {name=g1 lab=gnd}
C {gnd.sym} 420 80 0 0 {name=g2 lab=gnd}
C {sg13g2_pr/rppd.sym} 840 50 0 0 {name=R1 model=rppd w=4.5e-6 l=5.05e-7 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 380 0 0 0 {name=w_mid sig_type=std_logic lab=mid}
C {gnd.sym} 0 520 0 0 {name=g3 lab=gnd}
