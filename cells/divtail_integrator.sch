v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=INN}
C {devices/opin.sym} 0 -120 0 0 {name=p4 lab=VCOMP}
C {devices/ipin.sym} 0 -100 0 0 {name=p5 lab=IB_INT}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l2 lab=IB_INT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=IB_INT}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {bias diode, 0.5 uA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MF W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l6 lab=NB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l7 lab=IB_INT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VDD}
T {about 1/10 of the bias} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB W=2 L=8 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 lab=NB}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {tail mirror diode} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MT W=1.5 L=8 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 620 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=VSS}
T {tail, 2 x branch current} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M1 W=12 L=4 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 lab=D1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l18 lab=S1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=VSS}
T {weak inversion, low offset} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M2 W=12 L=4 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=VCOMP}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l22 lab=S2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=VSS}
T {weak inversion, low offset} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=R11 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l25 lab=S1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l26 lab=r1_1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l27 lab=VSS}
T {degeneration sets Gm and V_lin} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 200 0 0 {name=R12 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l28 lab=r1_1}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l29 lab=r1_2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=R13 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l31 lab=r1_2}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l32 lab=r1_3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=R14 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l34 lab=r1_3}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l35 lab=r1_4}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 200 0 0 {name=R15 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l37 lab=r1_4}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l38 lab=r1_5}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 200 0 0 {name=R16 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l40 lab=r1_5}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l41 lab=r1_6}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=R17 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l43 lab=r1_6}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l44 lab=r1_7}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 200 0 0 {name=R18 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l46 lab=r1_7}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l47 lab=r1_8}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 200 0 0 {name=R19 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l49 lab=r1_8}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l50 lab=r1_9}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 200 0 0 {name=R110 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l52 lab=r1_9}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 200 0 0 {name=R21 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l55 lab=S2}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l56 lab=r2_1}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l57 lab=VSS}
T {degeneration sets Gm and V_lin} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 200 0 0 {name=R22 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l58 lab=r2_1}
C {devices/lab_pin.sym} 3400 230 0 1 {name=l59 lab=r2_2}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 200 0 0 {name=R23 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l61 lab=r2_2}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l62 lab=r2_3}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 200 0 0 {name=R24 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 170 0 1 {name=l64 lab=r2_3}
C {devices/lab_pin.sym} 3800 230 0 1 {name=l65 lab=r2_4}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 200 0 0 {name=R25 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 170 0 1 {name=l67 lab=r2_4}
C {devices/lab_pin.sym} 4000 230 0 1 {name=l68 lab=r2_5}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R26 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l70 lab=r2_5}
C {devices/lab_pin.sym} 0 430 0 1 {name=l71 lab=r2_6}
C {devices/lab_pin.sym} -20 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=R27 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l73 lab=r2_6}
C {devices/lab_pin.sym} 200 430 0 1 {name=l74 lab=r2_7}
C {devices/lab_pin.sym} 180 400 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R28 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l76 lab=r2_7}
C {devices/lab_pin.sym} 400 430 0 1 {name=l77 lab=r2_8}
C {devices/lab_pin.sym} 380 400 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=R29 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l79 lab=r2_8}
C {devices/lab_pin.sym} 600 430 0 1 {name=l80 lab=r2_9}
C {devices/lab_pin.sym} 580 400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=R210 L=820 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l82 lab=r2_9}
C {devices/lab_pin.sym} 800 430 0 1 {name=l83 lab=TAIL}
C {devices/lab_pin.sym} 780 400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MA11 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l86 lab=ma1_1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l87 lab=G1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=VDD}
T {long stack for matching} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MA12 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l89 lab=ma1_1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l90 lab=ma1_2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l91 lab=G1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MA13 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=ma1_2}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l94 lab=ma1_3}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l95 lab=G1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MA14 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l97 lab=ma1_3}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l98 lab=ma1_4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l99 lab=G1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MA15 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l101 lab=ma1_4}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l102 lab=ma1_5}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l103 lab=G1}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MA16 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l105 lab=ma1_5}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l106 lab=ma1_6}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l107 lab=G1}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MA17 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l109 lab=ma1_6}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l110 lab=ma1_7}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l111 lab=G1}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MA18 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l113 lab=ma1_7}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l114 lab=ma1_8}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l115 lab=G1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MA19 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l117 lab=ma1_8}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l118 lab=ma1_9}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l119 lab=G1}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MA110 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l121 lab=ma1_9}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l122 lab=ma1_10}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l123 lab=G1}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MA111 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l125 lab=ma1_10}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l126 lab=ma1_11}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l127 lab=G1}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MA112 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l129 lab=ma1_11}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l130 lab=X1}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l131 lab=G1}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=MA21 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l134 lab=ma2_1}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l135 lab=G1}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l136 lab=VDD}
T {long stack for matching} 3440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MA22 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l137 lab=ma2_1}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l138 lab=ma2_2}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l139 lab=G1}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=MA23 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l141 lab=ma2_2}
C {devices/lab_pin.sym} 3820 430 0 1 {name=l142 lab=ma2_3}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l143 lab=G1}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MA24 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l145 lab=ma2_3}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l146 lab=ma2_4}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l147 lab=G1}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA25 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l149 lab=ma2_4}
C {devices/lab_pin.sym} 20 630 0 1 {name=l150 lab=ma2_5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l151 lab=G1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MA26 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l153 lab=ma2_5}
C {devices/lab_pin.sym} 220 630 0 1 {name=l154 lab=ma2_6}
C {devices/lab_pin.sym} 180 600 0 0 {name=l155 lab=G1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MA27 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l157 lab=ma2_6}
C {devices/lab_pin.sym} 420 630 0 1 {name=l158 lab=ma2_7}
C {devices/lab_pin.sym} 380 600 0 0 {name=l159 lab=G1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MA28 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l161 lab=ma2_7}
C {devices/lab_pin.sym} 620 630 0 1 {name=l162 lab=ma2_8}
C {devices/lab_pin.sym} 580 600 0 0 {name=l163 lab=G1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MA29 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l165 lab=ma2_8}
C {devices/lab_pin.sym} 820 630 0 1 {name=l166 lab=ma2_9}
C {devices/lab_pin.sym} 780 600 0 0 {name=l167 lab=G1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MA210 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l169 lab=ma2_9}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l170 lab=ma2_10}
C {devices/lab_pin.sym} 980 600 0 0 {name=l171 lab=G1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MA211 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l173 lab=ma2_10}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l174 lab=ma2_11}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l175 lab=G1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MA212 W=2 L=20 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l177 lab=ma2_11}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l178 lab=X2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l179 lab=G1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MK1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l181 lab=X1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l182 lab=D1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l183 lab=VCP}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l184 lab=VDD}
T {cascode, keeps X1 equal to X2} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MK2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l185 lab=X2}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l186 lab=VCOMP}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l187 lab=VCP}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l188 lab=VDD}
T {output cascode for Rout} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MS W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l190 lab=G1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l191 lab=D1}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l192 lab=VSS}
T {follower, lifts D1 to about VCOMP} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MSB W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l193 lab=G1}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l195 lab=NB}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l196 lab=VSS}
T {follower current, fast mirror gate} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MTC W=0.75 L=8 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.386667 nrs=0.386667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l197 lab=VCP}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l199 lab=NB}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l200 lab=VSS}
T {cascode bias current} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MPC1 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l202 lab=mpc_1}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l203 lab=VCP}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l204 lab=VDD}
T {higher overdrive than the mirror} 2640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPC2 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l205 lab=mpc_1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l206 lab=mpc_2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l207 lab=VCP}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MPC3 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l209 lab=mpc_2}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l210 lab=mpc_3}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l211 lab=VCP}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MPC4 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l213 lab=mpc_3}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l214 lab=mpc_4}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l215 lab=VCP}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MPC5 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l217 lab=mpc_4}
C {devices/lab_pin.sym} 3420 630 0 1 {name=l218 lab=mpc_5}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l219 lab=VCP}
C {devices/lab_pin.sym} 3420 600 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MPC6 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l221 lab=mpc_5}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l222 lab=mpc_6}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l223 lab=VCP}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=MPC7 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l225 lab=mpc_6}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l226 lab=mpc_7}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l227 lab=VCP}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MPC8 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l229 lab=mpc_7}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l230 lab=mpc_8}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l231 lab=VCP}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPC9 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l233 lab=mpc_8}
C {devices/lab_pin.sym} 20 830 0 1 {name=l234 lab=mpc_9}
C {devices/lab_pin.sym} -20 800 0 0 {name=l235 lab=VCP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPC10 W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l237 lab=mpc_9}
C {devices/lab_pin.sym} 220 830 0 1 {name=l238 lab=VCP}
C {devices/lab_pin.sym} 180 800 0 0 {name=l239 lab=VCP}
C {devices/lab_pin.sym} 220 800 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l241 lab=VCOMP}
C {devices/lab_pin.sym} 400 830 0 1 {name=l242 lab=VSS}
T {integrating capacitor} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l243 lab=VCOMP}
C {devices/lab_pin.sym} 600 830 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C3 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l245 lab=VCOMP}
C {devices/lab_pin.sym} 800 830 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l247 lab=VCOMP}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CD1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 1 {name=lcd1a lab=D1}
C {devices/lab_pin.sym} 2600 630 0 1 {name=lcd1b lab=VSS}
T {dominant pole of the mirror loop through MS} 2640 640 0 0 0.2 0.2 {}
