v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=VREF_IN}
C {devices/iopin.sym} -200 -140 0 0 {name=p6 lab=IB_FOL}
C {devices/iopin.sym} -200 -120 0 0 {name=p7 lab=IB_AMP}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RREFA L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l9 lab=SREFA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VSS}
T {same unit as the source into OUT} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MREFA W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l11 lab=SREFA}
C {devices/lab_pin.sym} 230 0 0 0 {name=l12 lab=IB_FOL}
C {devices/lab_pin.sym} 270 30 0 1 {name=l13 lab=IB_FOL}
C {devices/lab_pin.sym} 270 0 0 1 {name=l14 lab=SREFA}
T {weak inversion, 0.13 V headroom} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 0 0 0 {name=RREFB L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 750 30 0 1 {name=l20 lab=SREFB}
C {devices/lab_pin.sym} 730 0 0 0 {name=l21 lab=VSS}
T {same unit as the source into OUT} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MREFB W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l22 lab=SREFB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=IB_FOL}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l24 lab=IB_FOL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l25 lab=SREFB}
T {weak inversion, 0.13 V headroom} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 0 0 0 {name=RFP L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 -30 0 1 {name=l33 lab=IB_FOL}
C {devices/lab_pin.sym} 1750 30 0 1 {name=l34 lab=PGF}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l35 lab=VSS}
T {gate filter, corner 16 kHz} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CFP model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l36 lab=PGF}
C {devices/lab_pin.sym} 0 280 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 250 0 0 {name=RSRC L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 220 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 250 280 0 1 {name=l39 lab=SSRC}
C {devices/lab_pin.sym} 230 250 0 0 {name=l40 lab=VSS}
T {0.38 V, limited by ss headroom} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 250 0 0 {name=MSRC W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l41 lab=SSRC}
C {devices/lab_pin.sym} 480 250 0 0 {name=l42 lab=PGF}
C {devices/lab_pin.sym} 520 280 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 520 250 0 1 {name=l44 lab=SSRC}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 250 0 0 {name=RCPY L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l50 lab=SCPY}
C {devices/lab_pin.sym} 980 250 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 250 0 0 {name=MCPY W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 220 0 1 {name=l52 lab=SCPY}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l53 lab=PGF}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l54 lab=NG}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l55 lab=SCPY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 250 0 0 {name=MNREF W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l60 lab=DNREF}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l61 lab=NG}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l62 lab=SNREF}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l63 lab=VSS}
T {same unit as the sink} 1790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3750 250 0 0 {name=MNRC W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3770 220 0 1 {name=l149 lab=NG}
C {devices/lab_pin.sym} 3730 250 0 0 {name=l150 lab=GATE}
C {devices/lab_pin.sym} 3770 280 0 1 {name=l151 lab=DNREF}
C {devices/lab_pin.sym} 3770 250 0 1 {name=l152 lab=VSS}
T {holds the reference at the sink drain level} 3790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 500 0 0 {name=RNREF L=177.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l64 lab=SNREF}
C {devices/lab_pin.sym} 0 530 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 500 0 0 {name=RFN L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 470 0 1 {name=l67 lab=NG}
C {devices/lab_pin.sym} 250 530 0 1 {name=l68 lab=NGF}
C {devices/lab_pin.sym} 230 500 0 0 {name=l69 lab=VSS}
T {gate filter, corner 16 kHz} 290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=CFN model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l70 lab=NGF}
C {devices/lab_pin.sym} 500 530 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 500 0 0 {name=MSINK W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 1 {name=l72 lab=IN}
C {devices/lab_pin.sym} 730 500 0 0 {name=l73 lab=NGF}
C {devices/lab_pin.sym} 770 530 0 1 {name=l74 lab=SSINK}
C {devices/lab_pin.sym} 770 500 0 1 {name=l75 lab=VSS}
T {weak inversion, 0.13 V headroom} 790 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 500 0 0 {name=RSINK L=177.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l76 lab=SSINK}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 980 500 0 0 {name=l78 lab=VSS}
T {0.42 V for 0.44 pA/rtHz} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 500 0 0 {name=MCG W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l80 lab=GATE}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l81 lab=IN}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l82 lab=VSS}
T {lvt, weak inversion for gm at 5 uA} 1290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MAMPREF W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l84 lab=PA}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l85 lab=DA}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l86 lab=VDD}
T {one sixtieth of the input device} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 500 0 0 {name=MAMPREFC W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 470 0 1 {name=l87 lab=DA}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l88 lab=IB_AMP}
C {devices/lab_pin.sym} 1770 530 0 1 {name=l89 lab=PA}
C {devices/lab_pin.sym} 1770 500 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=RAMPCAS L=31.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 720 0 1 {name=l91 lab=PA}
C {devices/lab_pin.sym} 0 780 0 1 {name=l92 lab=IB_AMP}
C {devices/lab_pin.sym} -20 750 0 0 {name=l93 lab=VSS}
T {cascode gate drop} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 750 0 0 {name=RBIAS L=1812.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 720 0 1 {name=l94 lab=PA}
C {devices/lab_pin.sym} 250 780 0 1 {name=l95 lab=G1}
C {devices/lab_pin.sym} 230 750 0 0 {name=l96 lab=VSS}
T {DC bias only, corner 7 kHz} 290 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 750 0 0 {name=CCPL model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 500 720 0 1 {name=l97 lab=G1}
C {devices/lab_pin.sym} 500 780 0 1 {name=l98 lab=IN}
T {large against the input device} 540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 750 0 0 {name=MIN W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.000403 nrs=0.000403 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 720 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 730 750 0 0 {name=l100 lab=G1}
C {devices/lab_pin.sym} 770 780 0 1 {name=l101 lab=D1}
C {devices/lab_pin.sym} 770 750 0 1 {name=l102 lab=VDD}
T {gm 6 mS for 1.2 nV/rtHz} 790 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 750 0 0 {name=RCASF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l103 lab=IB_AMP}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l104 lab=PCF}
C {devices/lab_pin.sym} 980 750 0 0 {name=l105 lab=VSS}
T {cascode gate filter} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 750 0 0 {name=CCASF model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1250 720 0 1 {name=l106 lab=PCF}
C {devices/lab_pin.sym} 1250 780 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=MINC W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.000403 nrs=0.000403 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l108 lab=D1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l109 lab=PCF}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l110 lab=GATE}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l111 lab=VDD}
T {removes Miller capacitance} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 750 0 0 {name=RLOAD L=12.36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 720 0 1 {name=l112 lab=GATE}
C {devices/lab_pin.sym} 1750 780 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l114 lab=VSS}
T {sets A near 14} 1790 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MTRIM W=320 L=0.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 nrd=0.0009062 nrs=0.0009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l115 lab=GATE}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 lab=VC}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l117 lab=STRIM}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l118 lab=VSS}
T {servo trim, about 250 uA} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 250 1000 0 0 {name=RTRIM L=3.23 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 970 0 1 {name=l119 lab=STRIM}
C {devices/lab_pin.sym} 250 1030 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l121 lab=VSS}
T {degenerated for low noise} 290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=RVREF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 0 1 {name=l122 lab=VREF_IN}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l123 lab=VRF}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l124 lab=VSS}
T {reference filter} 540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1000 0 0 {name=CVREF model=cap_mim_m3_1 W=24.905 L=24.905 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 750 970 0 1 {name=l125 lab=VRF}
C {devices/lab_pin.sym} 750 1030 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MTAIL W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l128 lab=PA}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l129 lab=TAIL}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l130 lab=VDD}
T {servo tail, about 2 uA} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 1000 0 0 {name=MSERVOA W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 1 {name=l131 lab=TAIL}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l132 lab=IN}
C {devices/lab_pin.sym} 1270 1030 0 1 {name=l133 lab=DS1}
C {devices/lab_pin.sym} 1270 1000 0 1 {name=l134 lab=VDD}
T {well at VDD raises the tail} 1290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=MSERVOB W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l135 lab=TAIL}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l136 lab=VRF}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l137 lab=VC}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1000 0 0 {name=MSERVOC W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 1 {name=l139 lab=DS1}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l140 lab=DS1}
C {devices/lab_pin.sym} 1770 1030 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1770 1000 0 1 {name=l142 lab=VSS}
T {long, high Vgs for balance} 1790 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MSERVOD W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l143 lab=VC}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l144 lab=DS1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1250 0 0 {name=CSERVO model=cap_mim_m3_1 W=21.54 L=21.54 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 250 1220 0 1 {name=l147 lab=VC}
C {devices/lab_pin.sym} 250 1280 0 1 {name=l148 lab=VSS}
T {servo pole} 290 1290 0 0 0.2 0.2 {}
T {The regulating amplifier is one PMOS common-source device (MIN), so only one input device adds white noise. Its gate is AC coupled to IN through CCPL and biased from MAMPREF through RBIAS, so IN does not follow VDD.} -200 -600 0 0 0.3 0.3 {}
T {A slow servo (MSERVOA to MSERVOD) compares IN with the filtered VREF_IN and trims MTRIM at the amplifier output until IN equals VREF_IN. The servo crosses over above the RBIAS-CCPL corner, which keeps a notch out of the loop gain.} -200 -800 0 0 0.3 0.3 {}
T {Units RREF/MREF, RSRC/MSRC and RCPY/MCPY are identical, and so are RNREF/MNREF and RSINK/MSINK. MNRC holds MNREF's drain at the level of IN, as MCG holds MSINK's, so the sink copies the source with no trim. RFP-CFP and RFN-CFN keep the reference noise off the sink and the source.} -200 -1000 0 0 0.3 0.3 {}
