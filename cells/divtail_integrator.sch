v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1620 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 3680 -440 0 0 {name=p5 lab=VCOMP}
C {devices/ipin.sym} 0 -1460 0 0 {name=p6 lab=IB_INT}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1520 0 1 {name=MB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias diode, 0.5 uA} 228 -1492 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1520 0 0 {name=MF W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 1/10 of the bias} 452 -1492 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 1 {name=MNB W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail mirror diode} 408 -72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=MTC W=0.75 L=8 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.386667 nrs=0.386667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode bias current} 732 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1540 0 1 {name=MPC1 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {higher overdrive than the mirror} 752 -1512 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1460 0 1 {name=MPC2 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1380 0 1 {name=MPC3 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1300 0 1 {name=MPC4 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1220 0 1 {name=MPC5 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1140 0 1 {name=MPC6 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1060 0 1 {name=MPC7 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -980 0 1 {name=MPC8 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -900 0 1 {name=MPC9 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -820 0 1 {name=MPC10 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1540 0 1 {name=MA11 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long stack for matching} 1052 -1512 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1460 0 1 {name=MA12 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1380 0 1 {name=MA13 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1300 0 1 {name=MA14 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1220 0 1 {name=MA15 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1140 0 1 {name=MA16 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1060 0 1 {name=MA17 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -980 0 1 {name=MA18 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -900 0 1 {name=MA19 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -820 0 1 {name=MA110 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -740 0 1 {name=MA111 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -660 0 1 {name=MA112 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -520 0 0 {name=MK1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps X1 equal to X2} 988 -492 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -360 0 0 {name=M1 W=12 L=4 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion, low offset} 988 -332 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -260 3 1 {name=R11 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration sets Gm and V_lin} 1070 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -260 3 1 {name=R12 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -260 3 1 {name=R13 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 -260 3 1 {name=R14 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -260 3 1 {name=R15 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 -260 3 1 {name=R16 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 -260 3 1 {name=R17 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -260 3 1 {name=R18 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1780 -260 3 1 {name=R19 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 -260 3 1 {name=R110 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 -260 1 0 {name=R210 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -260 1 0 {name=R29 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 -260 1 0 {name=R28 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 -260 1 0 {name=R27 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -260 1 0 {name=R26 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 -260 1 0 {name=R25 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -260 1 0 {name=R24 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2580 -260 1 0 {name=R23 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 -260 1 0 {name=R22 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2740 -260 1 0 {name=R21 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration sets Gm and V_lin} 2750 -150 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MT W=1.5 L=8 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 2 x branch current} 1972 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1540 0 0 {name=MA21 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long stack for matching} 2768 -1512 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1460 0 0 {name=MA22 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1380 0 0 {name=MA23 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1300 0 0 {name=MA24 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1220 0 0 {name=MA25 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1140 0 0 {name=MA26 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1060 0 0 {name=MA27 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -980 0 0 {name=MA28 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=MA29 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -820 0 0 {name=MA210 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -740 0 0 {name=MA211 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -660 0 0 {name=MA212 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -520 0 0 {name=MK2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output cascode for Rout} 2872 -492 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -360 0 1 {name=M2 W=12 L=4 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion, low offset} 2852 -312 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -360 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {integrating capacitor} 3055 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -360 0 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -360 0 0 {name=C3 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -360 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -700 0 0 {name=MS W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower, lifts D1 to about VCOMP} 1452 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -500 0 1 {name=MSB W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower current, fast mirror gate} 1452 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -380 0 0 {name=CD1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {dominant pole of the mirror loop through MS} 1265 -342 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 420 -1000 0 0 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 700 -1500 0 0 {name=l2 sig_type=std_logic lab=mpc_1}
C {devices/lab_wire.sym} 700 -1420 0 0 {name=l3 sig_type=std_logic lab=mpc_2}
C {devices/lab_wire.sym} 700 -1340 0 0 {name=l4 sig_type=std_logic lab=mpc_3}
C {devices/lab_wire.sym} 700 -1260 0 0 {name=l5 sig_type=std_logic lab=mpc_4}
C {devices/lab_wire.sym} 700 -1180 0 0 {name=l6 sig_type=std_logic lab=mpc_5}
C {devices/lab_wire.sym} 700 -1100 0 0 {name=l7 sig_type=std_logic lab=mpc_6}
C {devices/lab_wire.sym} 700 -1020 0 0 {name=l8 sig_type=std_logic lab=mpc_7}
C {devices/lab_wire.sym} 700 -940 0 0 {name=l9 sig_type=std_logic lab=mpc_8}
C {devices/lab_wire.sym} 700 -860 0 0 {name=l10 sig_type=std_logic lab=mpc_9}
C {devices/lab_wire.sym} 700 -640 0 0 {name=l11 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} 1000 -1500 0 0 {name=l12 sig_type=std_logic lab=ma1_1}
C {devices/lab_wire.sym} 1000 -1420 0 0 {name=l13 sig_type=std_logic lab=ma1_2}
C {devices/lab_wire.sym} 1000 -1340 0 0 {name=l14 sig_type=std_logic lab=ma1_3}
C {devices/lab_wire.sym} 1000 -1260 0 0 {name=l15 sig_type=std_logic lab=ma1_4}
C {devices/lab_wire.sym} 1000 -1180 0 0 {name=l16 sig_type=std_logic lab=ma1_5}
C {devices/lab_wire.sym} 1000 -1100 0 0 {name=l17 sig_type=std_logic lab=ma1_6}
C {devices/lab_wire.sym} 1000 -1020 0 0 {name=l18 sig_type=std_logic lab=ma1_7}
C {devices/lab_wire.sym} 1000 -940 0 0 {name=l19 sig_type=std_logic lab=ma1_8}
C {devices/lab_wire.sym} 1000 -860 0 0 {name=l20 sig_type=std_logic lab=ma1_9}
C {devices/lab_wire.sym} 1000 -780 0 0 {name=l21 sig_type=std_logic lab=ma1_10}
C {devices/lab_wire.sym} 1000 -700 0 0 {name=l22 sig_type=std_logic lab=ma1_11}
C {devices/lab_wire.sym} 1000 -575 0 0 {name=l23 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1080 -520 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1000 -295 0 0 {name=l25 sig_type=std_logic lab=S1}
C {devices/lab_wire.sym} 1120 -260 1 0 {name=l26 sig_type=std_logic lab=r1_1}
C {devices/lab_wire.sym} 1200 -260 1 0 {name=l27 sig_type=std_logic lab=r1_2}
C {devices/lab_wire.sym} 1340 -260 1 0 {name=l28 sig_type=std_logic lab=r1_3}
C {devices/lab_wire.sym} 1420 -260 1 0 {name=l29 sig_type=std_logic lab=r1_4}
C {devices/lab_wire.sym} 1500 -260 1 0 {name=l30 sig_type=std_logic lab=r1_5}
C {devices/lab_wire.sym} 1580 -260 1 0 {name=l31 sig_type=std_logic lab=r1_6}
C {devices/lab_wire.sym} 1660 -260 1 0 {name=l32 sig_type=std_logic lab=r1_7}
C {devices/lab_wire.sym} 1740 -260 1 0 {name=l33 sig_type=std_logic lab=r1_8}
C {devices/lab_wire.sym} 1820 -260 1 0 {name=l34 sig_type=std_logic lab=r1_9}
C {devices/lab_wire.sym} 2060 -260 1 0 {name=l35 sig_type=std_logic lab=r2_9}
C {devices/lab_wire.sym} 2140 -260 1 0 {name=l36 sig_type=std_logic lab=r2_8}
C {devices/lab_wire.sym} 2220 -260 1 0 {name=l37 sig_type=std_logic lab=r2_7}
C {devices/lab_wire.sym} 2300 -260 1 0 {name=l38 sig_type=std_logic lab=r2_6}
C {devices/lab_wire.sym} 2380 -260 1 0 {name=l39 sig_type=std_logic lab=r2_5}
C {devices/lab_wire.sym} 2460 -260 1 0 {name=l40 sig_type=std_logic lab=r2_4}
C {devices/lab_wire.sym} 2540 -260 1 0 {name=l41 sig_type=std_logic lab=r2_3}
C {devices/lab_wire.sym} 2620 -260 1 0 {name=l42 sig_type=std_logic lab=r2_2}
C {devices/lab_wire.sym} 2700 -260 1 0 {name=l43 sig_type=std_logic lab=r2_1}
C {devices/lab_wire.sym} 1940 -200 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 2820 -1500 0 0 {name=l46 sig_type=std_logic lab=ma2_1}
C {devices/lab_wire.sym} 2820 -1420 0 0 {name=l47 sig_type=std_logic lab=ma2_2}
C {devices/lab_wire.sym} 2820 -1340 0 0 {name=l48 sig_type=std_logic lab=ma2_3}
C {devices/lab_wire.sym} 2820 -1260 0 0 {name=l49 sig_type=std_logic lab=ma2_4}
C {devices/lab_wire.sym} 2820 -1180 0 0 {name=l50 sig_type=std_logic lab=ma2_5}
C {devices/lab_wire.sym} 2820 -1100 0 0 {name=l51 sig_type=std_logic lab=ma2_6}
C {devices/lab_wire.sym} 2820 -1020 0 0 {name=l52 sig_type=std_logic lab=ma2_7}
C {devices/lab_wire.sym} 2820 -940 0 0 {name=l53 sig_type=std_logic lab=ma2_8}
C {devices/lab_wire.sym} 2820 -860 0 0 {name=l54 sig_type=std_logic lab=ma2_9}
C {devices/lab_wire.sym} 2820 -780 0 0 {name=l55 sig_type=std_logic lab=ma2_10}
C {devices/lab_wire.sym} 2820 -700 0 0 {name=l56 sig_type=std_logic lab=ma2_11}
C {devices/lab_wire.sym} 2820 -575 0 0 {name=l57 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2740 -520 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2900 -360 0 1 {name=l59 sig_type=std_logic lab=INN}
C {devices/lab_wire.sym} 2820 -295 0 0 {name=l60 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1500 -700 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1120 -440 0 0 {name=l62 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1500 -500 0 1 {name=l63 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 2000 -590 0 0 {name=l64 sig_type=std_logic lab=G1}
N 240 -1620 240 -1550 {lab=VDD}
N 240 -1520 240 -1550 {lab=VDD}
N 420 -1620 420 -1550 {lab=VDD}
N 420 -1520 420 -1550 {lab=VDD}
N 280 -1520 330 -1520 {lab=IB_INT}
N 330 -1520 380 -1520 {lab=IB_INT}
N 240 -1490 240 -1460 {lab=IB_INT}
N 0 -1460 240 -1460 {lab=IB_INT}
N 240 -1460 330 -1460 {lab=IB_INT}
N 330 -1460 330 -1520 {lab=IB_INT}
N 420 -1490 420 -160 {lab=NB}
N 420 -160 420 -130 {lab=NB}
N 420 -160 500 -160 {lab=NB}
N 500 -160 500 -100 {lab=NB}
N 460 -100 500 -100 {lab=NB}
N 500 -100 660 -100 {lab=NB}
N 420 -100 420 -70 {lab=VSS}
N 420 -70 420 0 {lab=VSS}
N 700 -100 700 -70 {lab=VSS}
N 700 -70 700 0 {lab=VSS}
N 700 -1620 700 -1570 {lab=VDD}
N 700 -1540 700 -1570 {lab=VDD}
N 700 -1510 700 -1490 {lab=mpc_1}
N 700 -1460 660 -1460 {lab=VDD}
N 700 -1430 700 -1410 {lab=mpc_2}
N 700 -1380 660 -1380 {lab=VDD}
N 700 -1350 700 -1330 {lab=mpc_3}
N 700 -1300 660 -1300 {lab=VDD}
N 700 -1270 700 -1250 {lab=mpc_4}
N 700 -1220 660 -1220 {lab=VDD}
N 700 -1190 700 -1170 {lab=mpc_5}
N 700 -1140 660 -1140 {lab=VDD}
N 700 -1110 700 -1090 {lab=mpc_6}
N 700 -1060 660 -1060 {lab=VDD}
N 700 -1030 700 -1010 {lab=mpc_7}
N 700 -980 660 -980 {lab=VDD}
N 700 -950 700 -930 {lab=mpc_8}
N 700 -900 660 -900 {lab=VDD}
N 700 -870 700 -850 {lab=mpc_9}
N 700 -820 660 -820 {lab=VDD}
N 660 -1620 660 -1460 {lab=VDD}
N 660 -1460 660 -1380 {lab=VDD}
N 660 -1380 660 -1300 {lab=VDD}
N 660 -1300 660 -1220 {lab=VDD}
N 660 -1220 660 -1140 {lab=VDD}
N 660 -1140 660 -1060 {lab=VDD}
N 660 -1060 660 -980 {lab=VDD}
N 660 -980 660 -900 {lab=VDD}
N 660 -900 660 -820 {lab=VDD}
N 740 -1540 740 -1460 {lab=VCP}
N 740 -1460 740 -1380 {lab=VCP}
N 740 -1380 740 -1300 {lab=VCP}
N 740 -1300 740 -1220 {lab=VCP}
N 740 -1220 740 -1140 {lab=VCP}
N 740 -1140 740 -1060 {lab=VCP}
N 740 -1060 740 -980 {lab=VCP}
N 740 -980 740 -900 {lab=VCP}
N 740 -900 740 -820 {lab=VCP}
N 740 -820 740 -520 {lab=VCP}
N 700 -790 700 -520 {lab=VCP}
N 700 -520 740 -520 {lab=VCP}
N 700 -520 700 -130 {lab=VCP}
N 1000 -1620 1000 -1570 {lab=VDD}
N 1000 -1540 1000 -1570 {lab=VDD}
N 1000 -1510 1000 -1490 {lab=ma1_1}
N 1000 -1460 960 -1460 {lab=VDD}
N 1000 -1430 1000 -1410 {lab=ma1_2}
N 1000 -1380 960 -1380 {lab=VDD}
N 1000 -1350 1000 -1330 {lab=ma1_3}
N 1000 -1300 960 -1300 {lab=VDD}
N 1000 -1270 1000 -1250 {lab=ma1_4}
N 1000 -1220 960 -1220 {lab=VDD}
N 1000 -1190 1000 -1170 {lab=ma1_5}
N 1000 -1140 960 -1140 {lab=VDD}
N 1000 -1110 1000 -1090 {lab=ma1_6}
N 1000 -1060 960 -1060 {lab=VDD}
N 1000 -1030 1000 -1010 {lab=ma1_7}
N 1000 -980 960 -980 {lab=VDD}
N 1000 -950 1000 -930 {lab=ma1_8}
N 1000 -900 960 -900 {lab=VDD}
N 1000 -870 1000 -850 {lab=ma1_9}
N 1000 -820 960 -820 {lab=VDD}
N 1000 -790 1000 -770 {lab=ma1_10}
N 1000 -740 960 -740 {lab=VDD}
N 1000 -710 1000 -690 {lab=ma1_11}
N 1000 -660 960 -660 {lab=VDD}
N 1040 -1540 1040 -1460 {lab=G1}
N 1040 -1460 1040 -1380 {lab=G1}
N 1040 -1380 1040 -1300 {lab=G1}
N 1040 -1300 1040 -1220 {lab=G1}
N 1040 -1220 1040 -1140 {lab=G1}
N 1040 -1140 1040 -1060 {lab=G1}
N 1040 -1060 1040 -980 {lab=G1}
N 1040 -980 1040 -900 {lab=G1}
N 1040 -900 1040 -820 {lab=G1}
N 1040 -820 1040 -740 {lab=G1}
N 1040 -740 1040 -660 {lab=G1}
N 1040 -660 1040 -590 {lab=G1}
N 960 -1620 960 -1460 {lab=VDD}
N 960 -1460 960 -1380 {lab=VDD}
N 960 -1380 960 -1300 {lab=VDD}
N 960 -1300 960 -1220 {lab=VDD}
N 960 -1220 960 -1140 {lab=VDD}
N 960 -1140 960 -1060 {lab=VDD}
N 960 -1060 960 -980 {lab=VDD}
N 960 -980 960 -900 {lab=VDD}
N 960 -900 960 -820 {lab=VDD}
N 960 -820 960 -740 {lab=VDD}
N 960 -740 960 -660 {lab=VDD}
N 1000 -630 1000 -550 {lab=X1}
N 740 -520 960 -520 {lab=VCP}
N 1000 -520 1080 -520 {lab=VDD}
N 1000 -490 1000 -440 {lab=D1}
N 1000 -440 1000 -390 {lab=D1}
N 0 -360 960 -360 {lab=INP}
N 1000 -360 1040 -360 {lab=VSS}
N 1040 -360 1040 -310 {lab=VSS}
N 1000 -330 1000 -260 {lab=S1}
N 1000 -260 1050 -260 {lab=S1}
N 1110 -260 1130 -260 {lab=r1_1}
N 1190 -260 1270 -260 {lab=r1_2}
N 1330 -260 1350 -260 {lab=r1_3}
N 1410 -260 1430 -260 {lab=r1_4}
N 1490 -260 1510 -260 {lab=r1_5}
N 1570 -260 1590 -260 {lab=r1_6}
N 1650 -260 1670 -260 {lab=r1_7}
N 1730 -260 1750 -260 {lab=r1_8}
N 1810 -260 1830 -260 {lab=r1_9}
N 1890 -260 1940 -260 {lab=TAIL}
N 1940 -260 1990 -260 {lab=TAIL}
N 2050 -260 2070 -260 {lab=r2_9}
N 2130 -260 2150 -260 {lab=r2_8}
N 2210 -260 2230 -260 {lab=r2_7}
N 2290 -260 2310 -260 {lab=r2_6}
N 2370 -260 2390 -260 {lab=r2_5}
N 2450 -260 2470 -260 {lab=r2_4}
N 2530 -260 2550 -260 {lab=r2_3}
N 2610 -260 2630 -260 {lab=r2_2}
N 2690 -260 2710 -260 {lab=r2_1}
N 2770 -260 2820 -260 {lab=S2}
N 1080 -280 1080 -310 {lab=VSS}
N 1160 -280 1160 -310 {lab=VSS}
N 1300 -280 1300 -310 {lab=VSS}
N 1380 -280 1380 -310 {lab=VSS}
N 1460 -280 1460 -310 {lab=VSS}
N 1540 -280 1540 -310 {lab=VSS}
N 1620 -280 1620 -310 {lab=VSS}
N 1700 -280 1700 -310 {lab=VSS}
N 1780 -280 1780 -310 {lab=VSS}
N 1860 -280 1860 -310 {lab=VSS}
N 2020 -280 2020 -310 {lab=VSS}
N 2100 -280 2100 -310 {lab=VSS}
N 2180 -280 2180 -310 {lab=VSS}
N 2260 -280 2260 -310 {lab=VSS}
N 2340 -280 2340 -310 {lab=VSS}
N 2420 -280 2420 -310 {lab=VSS}
N 2500 -280 2500 -310 {lab=VSS}
N 2580 -280 2580 -310 {lab=VSS}
N 2660 -280 2660 -310 {lab=VSS}
N 2740 -280 2740 -310 {lab=VSS}
N 1040 -310 1080 -310 {lab=VSS}
N 1080 -310 1160 -310 {lab=VSS}
N 1160 -310 1250 -310 {lab=VSS}
N 1250 -310 1300 -310 {lab=VSS}
N 1300 -310 1380 -310 {lab=VSS}
N 1380 -310 1420 -310 {lab=VSS}
N 1420 -310 1460 -310 {lab=VSS}
N 1460 -310 1540 -310 {lab=VSS}
N 1540 -310 1620 -310 {lab=VSS}
N 1620 -310 1700 -310 {lab=VSS}
N 1700 -310 1780 -310 {lab=VSS}
N 1780 -310 1860 -310 {lab=VSS}
N 1860 -310 2020 -310 {lab=VSS}
N 2020 -310 2100 -310 {lab=VSS}
N 2100 -310 2180 -310 {lab=VSS}
N 2180 -310 2260 -310 {lab=VSS}
N 2260 -310 2340 -310 {lab=VSS}
N 2340 -310 2420 -310 {lab=VSS}
N 2420 -310 2500 -310 {lab=VSS}
N 2500 -310 2580 -310 {lab=VSS}
N 2580 -310 2660 -310 {lab=VSS}
N 2660 -310 2740 -310 {lab=VSS}
N 2740 -310 2780 -310 {lab=VSS}
N 1250 -310 1250 0 {lab=VSS}
N 1940 -130 1940 -260 {lab=TAIL}
N 1940 -100 1940 -70 {lab=VSS}
N 1940 -70 1940 0 {lab=VSS}
N 1900 -100 1860 -100 {lab=NB}
N 2820 -1620 2820 -1570 {lab=VDD}
N 2820 -1540 2820 -1570 {lab=VDD}
N 2820 -1510 2820 -1490 {lab=ma2_1}
N 2820 -1460 2860 -1460 {lab=VDD}
N 2820 -1430 2820 -1410 {lab=ma2_2}
N 2820 -1380 2860 -1380 {lab=VDD}
N 2820 -1350 2820 -1330 {lab=ma2_3}
N 2820 -1300 2860 -1300 {lab=VDD}
N 2820 -1270 2820 -1250 {lab=ma2_4}
N 2820 -1220 2860 -1220 {lab=VDD}
N 2820 -1190 2820 -1170 {lab=ma2_5}
N 2820 -1140 2860 -1140 {lab=VDD}
N 2820 -1110 2820 -1090 {lab=ma2_6}
N 2820 -1060 2860 -1060 {lab=VDD}
N 2820 -1030 2820 -1010 {lab=ma2_7}
N 2820 -980 2860 -980 {lab=VDD}
N 2820 -950 2820 -930 {lab=ma2_8}
N 2820 -900 2860 -900 {lab=VDD}
N 2820 -870 2820 -850 {lab=ma2_9}
N 2820 -820 2860 -820 {lab=VDD}
N 2820 -790 2820 -770 {lab=ma2_10}
N 2820 -740 2860 -740 {lab=VDD}
N 2820 -710 2820 -690 {lab=ma2_11}
N 2820 -660 2860 -660 {lab=VDD}
N 2780 -1540 2780 -1460 {lab=G1}
N 2780 -1460 2780 -1380 {lab=G1}
N 2780 -1380 2780 -1300 {lab=G1}
N 2780 -1300 2780 -1220 {lab=G1}
N 2780 -1220 2780 -1140 {lab=G1}
N 2780 -1140 2780 -1060 {lab=G1}
N 2780 -1060 2780 -980 {lab=G1}
N 2780 -980 2780 -900 {lab=G1}
N 2780 -900 2780 -820 {lab=G1}
N 2780 -820 2780 -740 {lab=G1}
N 2780 -740 2780 -660 {lab=G1}
N 2780 -660 2780 -590 {lab=G1}
N 2860 -1620 2860 -1460 {lab=VDD}
N 2860 -1460 2860 -1380 {lab=VDD}
N 2860 -1380 2860 -1300 {lab=VDD}
N 2860 -1300 2860 -1220 {lab=VDD}
N 2860 -1220 2860 -1140 {lab=VDD}
N 2860 -1140 2860 -1060 {lab=VDD}
N 2860 -1060 2860 -980 {lab=VDD}
N 2860 -980 2860 -900 {lab=VDD}
N 2860 -900 2860 -820 {lab=VDD}
N 2860 -820 2860 -740 {lab=VDD}
N 2860 -740 2860 -660 {lab=VDD}
N 2860 -660 2860 -520 {lab=VDD}
N 2820 -630 2820 -550 {lab=X2}
N 2820 -520 2860 -520 {lab=VDD}
N 2780 -520 2740 -520 {lab=VCP}
N 2820 -490 2820 -440 {lab=VCOMP}
N 2820 -440 2820 -390 {lab=VCOMP}
N 2860 -360 2900 -360 {lab=INN}
N 2820 -360 2780 -360 {lab=VSS}
N 2780 -360 2780 -310 {lab=VSS}
N 2820 -330 2820 -260 {lab=S2}
N 2820 -440 3040 -440 {lab=VCOMP}
N 3040 -440 3040 -390 {lab=VCOMP}
N 3040 -330 3040 0 {lab=VSS}
N 3040 -440 3200 -440 {lab=VCOMP}
N 3200 -440 3200 -390 {lab=VCOMP}
N 3200 -330 3200 0 {lab=VSS}
N 3200 -440 3360 -440 {lab=VCOMP}
N 3360 -440 3360 -390 {lab=VCOMP}
N 3360 -330 3360 0 {lab=VSS}
N 3360 -440 3520 -440 {lab=VCOMP}
N 3520 -440 3520 -390 {lab=VCOMP}
N 3520 -330 3520 0 {lab=VSS}
N 3520 -440 3680 -440 {lab=VCOMP}
N 1420 -1620 1420 -730 {lab=VDD}
N 1420 -670 1420 -590 {lab=G1}
N 1420 -700 1500 -700 {lab=VSS}
N 1000 -440 1250 -440 {lab=D1}
N 1250 -440 1300 -440 {lab=D1}
N 1300 -440 1300 -700 {lab=D1}
N 1300 -700 1380 -700 {lab=D1}
N 1420 -590 1420 -530 {lab=G1}
N 1460 -500 1500 -500 {lab=NB}
N 1420 -500 1420 -470 {lab=VSS}
N 1420 -470 1420 -310 {lab=VSS}
N 1250 -440 1250 -410 {lab=D1}
N 1250 -350 1250 -310 {lab=VSS}
N 1040 -590 1420 -590 {lab=G1}
N 1420 -590 2780 -590 {lab=G1}
N 0 -1620 240 -1620 {lab=VDD}
N 240 -1620 420 -1620 {lab=VDD}
N 420 -1620 660 -1620 {lab=VDD}
N 660 -1620 700 -1620 {lab=VDD}
N 700 -1620 960 -1620 {lab=VDD}
N 960 -1620 1000 -1620 {lab=VDD}
N 1000 -1620 1420 -1620 {lab=VDD}
N 1420 -1620 2820 -1620 {lab=VDD}
N 2820 -1620 2860 -1620 {lab=VDD}
N 0 0 420 0 {lab=VSS}
N 420 0 700 0 {lab=VSS}
N 700 0 1250 0 {lab=VSS}
N 1250 0 1940 0 {lab=VSS}
N 1940 0 3040 0 {lab=VSS}
N 3040 0 3200 0 {lab=VSS}
N 3200 0 3360 0 {lab=VSS}
N 3360 0 3520 0 {lab=VSS}
T {divtail_integrator} 0 -1840 0 0 0.8 0.8 {}
T {Gm-C offset integrator from INP and INN to VCOMP} 0 -1750 0 0 0.4 0.4 {}
