v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -840 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=INN}
C {devices/opin.sym} 3020 -400 0 0 {name=p4 lab=IOUTP}
C {devices/opin.sym} 3020 -320 0 0 {name=p5 lab=IOUTN}
C {devices/ipin.sym} 0 -1000 0 0 {name=p6 lab=IB_BUF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -1080 0 1 {name=MB W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {bias diode, low-Vt for pin compliance} 208 -1052 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -1080 0 0 {name=MR W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy for the follower bias} 492 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 0 {name=MNB W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower bias diode} 492 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -1080 0 0 {name=MRC W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of the bias for the cascode gate} 772 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -240 0 0 {name=RCG L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.13 to 0.19 V, lifts the cascode sources above the pins} 775 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -840 0 0 {name=MFP W=400 L=0.5 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low-Vt follower, isolated p-well tied to source} 1152 -812 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -240 0 0 {name=MSP W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower current} 1152 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -840 0 0 {name=MFN W=400 L=0.5 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low-Vt follower, isolated p-well tied to source} 1512 -812 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -240 0 0 {name=MSN W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower current} 1512 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -1080 0 0 {name=MT W=206 L=1 nf=1 mult=1 ad=59.74 as=59.74 pd=412.58 ps=412.58 nrd=0.001408 nrs=0.001408 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail, about 50 x bias} 2312 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1840 -900 0 0 {name=RP2 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
T {same unit as RP1} 1855 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -900 0 0 {name=RP1 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
T {degeneration sets Gm} 2115 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -740 0 0 {name=MP1 W=1000 L=0.5 nf=1 mult=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt, own well, wide for low 2/gm} 2112 -712 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -520 0 0 {name=MCP W=900 L=0.5 nf=1 mult=1 ad=261 as=261 pd=1800.58 ps=1800.58 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode for Rout, gate on CG} 2112 -492 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 -900 0 0 {name=RN1 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
T {degeneration sets Gm} 2515 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -900 0 0 {name=RN2 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
T {same unit as RN1} 2775 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -740 0 0 {name=MN1 W=1000 L=0.5 nf=1 mult=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt, own well, wide for low 2/gm} 2512 -712 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -520 0 0 {name=MCN W=900 L=0.5 nf=1 mult=1 ad=261 as=261 pd=1800.58 ps=1800.58 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode for Rout, gate on CG} 2512 -492 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 -900 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -900 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -1080 0 0 {name=l6 sig_type=std_logic lab=IB_BUF}
C {devices/lab_wire.sym} 880 -360 0 0 {name=l7 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 760 -900 0 0 {name=l8 sig_type=std_logic lab=CG}
C {devices/lab_wire.sym} 1300 -660 0 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_wire.sym} 1700 -600 0 0 {name=l10 sig_type=std_logic lab=GN}
C {devices/lab_wire.sym} 2400 -980 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1970 -820 0 0 {name=l12 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 2630 -820 0 0 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 2100 -660 0 0 {name=l14 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 2500 -660 0 0 {name=l15 sig_type=std_logic lab=DN}
N 0 -1200 220 -1200 {lab=VDD}
N 220 -1200 220 -1110 {lab=VDD}
N 220 -1200 480 -1200 {lab=VDD}
N 220 -1110 220 -1080 {lab=VDD}
N 480 -1200 480 -1110 {lab=VDD}
N 480 -1200 760 -1200 {lab=VDD}
N 480 -1110 480 -1080 {lab=VDD}
N 760 -1200 760 -1110 {lab=VDD}
N 760 -1200 1140 -1200 {lab=VDD}
N 760 -1110 760 -1080 {lab=VDD}
N 1140 -1200 1140 -870 {lab=VDD}
N 1140 -1200 1500 -1200 {lab=VDD}
N 1500 -1200 1500 -870 {lab=VDD}
N 1500 -1200 2300 -1200 {lab=VDD}
N 2300 -1200 2300 -1110 {lab=VDD}
N 2300 -1110 2300 -1080 {lab=VDD}
N 0 0 480 0 {lab=VSS}
N 480 -240 480 -210 {lab=VSS}
N 480 -210 480 0 {lab=VSS}
N 480 0 760 0 {lab=VSS}
N 740 -240 700 -240 {lab=VSS}
N 760 -210 760 0 {lab=VSS}
N 760 0 1140 0 {lab=VSS}
N 1140 -240 1140 -210 {lab=VSS}
N 1140 -210 1140 0 {lab=VSS}
N 1140 0 1500 0 {lab=VSS}
N 1500 -240 1500 -210 {lab=VSS}
N 1500 -210 1500 0 {lab=VSS}
N 1820 -900 1780 -900 {lab=VSS}
N 2080 -900 2040 -900 {lab=VSS}
N 2480 -900 2440 -900 {lab=VSS}
N 2740 -900 2700 -900 {lab=VSS}
N 0 -1000 220 -1000 {lab=IB_BUF}
N 220 -1050 220 -1000 {lab=IB_BUF}
N 220 -1000 300 -1000 {lab=IB_BUF}
N 260 -1080 300 -1080 {lab=IB_BUF}
N 300 -1080 300 -1000 {lab=IB_BUF}
N 300 -1080 440 -1080 {lab=IB_BUF}
N 300 -1000 700 -1000 {lab=IB_BUF}
N 700 -1080 720 -1080 {lab=IB_BUF}
N 700 -1000 700 -1080 {lab=IB_BUF}
N 2260 -1080 2200 -1080 {lab=IB_BUF}
N 420 -310 420 -240 {lab=NB}
N 420 -240 440 -240 {lab=NB}
N 480 -1050 480 -360 {lab=NB}
N 480 -360 480 -310 {lab=NB}
N 480 -360 880 -360 {lab=NB}
N 480 -310 420 -310 {lab=NB}
N 480 -310 480 -270 {lab=NB}
N 880 -360 1100 -360 {lab=NB}
N 1100 -360 1100 -240 {lab=NB}
N 1100 -360 1460 -360 {lab=NB}
N 1460 -360 1460 -240 {lab=NB}
N 760 -1050 760 -900 {lab=CG}
N 760 -900 760 -440 {lab=CG}
N 760 -440 760 -270 {lab=CG}
N 760 -440 2040 -440 {lab=CG}
N 2040 -520 2060 -520 {lab=CG}
N 2040 -440 2040 -520 {lab=CG}
N 2040 -440 2440 -440 {lab=CG}
N 2440 -520 2460 -520 {lab=CG}
N 2440 -440 2440 -520 {lab=CG}
N 0 -840 1100 -840 {lab=INP}
N 0 -760 1440 -760 {lab=INN}
N 1440 -840 1460 -840 {lab=INN}
N 1440 -760 1440 -840 {lab=INN}
N 1140 -840 1140 -810 {lab=GP}
N 1140 -810 1140 -660 {lab=GP}
N 1140 -660 1140 -270 {lab=GP}
N 1140 -660 1300 -660 {lab=GP}
N 1300 -660 2000 -660 {lab=GP}
N 2000 -740 2060 -740 {lab=GP}
N 2000 -660 2000 -740 {lab=GP}
N 1500 -840 1500 -810 {lab=GN}
N 1500 -810 1500 -600 {lab=GN}
N 1500 -600 1500 -270 {lab=GN}
N 1500 -600 1700 -600 {lab=GN}
N 1700 -600 2400 -600 {lab=GN}
N 2400 -740 2460 -740 {lab=GN}
N 2400 -600 2400 -740 {lab=GN}
N 1840 -980 1840 -930 {lab=TAIL}
N 1840 -980 2100 -980 {lab=TAIL}
N 2100 -980 2100 -930 {lab=TAIL}
N 2100 -980 2300 -980 {lab=TAIL}
N 2300 -1050 2300 -980 {lab=TAIL}
N 2300 -980 2400 -980 {lab=TAIL}
N 2400 -980 2500 -980 {lab=TAIL}
N 2500 -980 2500 -930 {lab=TAIL}
N 2500 -980 2760 -980 {lab=TAIL}
N 2760 -980 2760 -930 {lab=TAIL}
N 1840 -870 1840 -820 {lab=SP}
N 1840 -820 1970 -820 {lab=SP}
N 1970 -820 2100 -820 {lab=SP}
N 2100 -870 2100 -820 {lab=SP}
N 2100 -820 2100 -770 {lab=SP}
N 2100 -770 2100 -740 {lab=SP}
N 2500 -870 2500 -820 {lab=SN}
N 2500 -820 2500 -770 {lab=SN}
N 2500 -770 2500 -740 {lab=SN}
N 2630 -820 2500 -820 {lab=SN}
N 2760 -870 2760 -820 {lab=SN}
N 2760 -820 2630 -820 {lab=SN}
N 2100 -710 2100 -660 {lab=DP}
N 2100 -660 2100 -550 {lab=DP}
N 2100 -550 2100 -520 {lab=DP}
N 2500 -710 2500 -660 {lab=DN}
N 2500 -660 2500 -550 {lab=DN}
N 2500 -550 2500 -520 {lab=DN}
N 2500 -490 2500 -400 {lab=IOUTP}
N 2500 -400 3020 -400 {lab=IOUTP}
N 2100 -490 2100 -320 {lab=IOUTN}
N 2100 -320 3020 -320 {lab=IOUTN}
T {divtail_buffer} 0 -1400 0 0 0.8 0.8 {}
T {Degenerated class-A PMOS pair, 1 mA/V, from INP and INN to IOUTP and IOUTN} 0 -1310 0 0 0.4 0.4 {}
