v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1280 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -640 0 1 {name=p3 lab=IN}
C {devices/opin.sym} 3720 -960 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=VREF_IN}
C {devices/iopin.sym} 0 -1000 0 1 {name=p6 lab=IB_FOL}
C {devices/iopin.sym} 0 -880 0 1 {name=p7 lab=IB_AMP}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -1180 0 0 {name=RREFA L=235 model=res_high_po_0p69 spiceprefix=X mult=1}
T {same 0.69 um unit as RSRC} 215 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -1060 0 1 {name=MREFA W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 40/2 as MSRC} 188 -1032 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 -1180 0 0 {name=RREFB L=235 model=res_high_po_0p69 spiceprefix=X mult=1}
T {same 0.69 um unit as RSRC} 695 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1060 0 0 {name=MREFB W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 40/2 as MSRC} 692 -1032 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -1100 2 1 {name=RFP L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gate filter} 455 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -1190 2 1 {name=CFP model=cap_mim_m3_1 W=23.21 L=23.21 MF=3 spiceprefix=X}
T {gate filter, three units} 425 -1178 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -1180 0 0 {name=RCPY L=235 model=res_high_po_0p69 spiceprefix=X mult=1}
T {as RSRC} 935 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1060 0 0 {name=MCPY W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {copy of MSRC into NG} 932 -1032 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1140 0 1 {name=MAMPREF W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica of MINA and MINB at 10 uA} 1368 -1112 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 -960 0 0 {name=RAMPCAS L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate drop} 1395 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -1140 0 0 {name=MINA W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.0004028 nrs=0.0004028 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input device, half of 1440 um, 0.9 mA in all} 1992 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -1140 0 0 {name=MINB W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.0004028 nrs=0.0004028 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input device, other half} 2392 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -920 0 1 {name=MINCA W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.0004028 nrs=0.0004028 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, removes Miller capacitance} 2032 -892 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -920 0 1 {name=MINCB W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.0004028 nrs=0.0004028 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, other half} 2432 -892 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -700 0 0 {name=CCPL model=cap_mim_m3_1 W=23.21 L=23.21 MF=16 spiceprefix=X}
T {16 units, 0.85 of IN reaches G1} 1835 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 -1160 2 1 {name=CCASF model=cap_mim_m3_1 W=23.21 L=23.21 MF=3 spiceprefix=X}
T {cascode gate filter, three units} 2635 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2620 -920 2 0 {name=RCASF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate filter} 2635 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 -480 2 0 {name=RL L=11 model=res_high_po_1p41 spiceprefix=X mult=1}
T {3 kOhm, sets the gain near 20 with MLS} 2395 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -380 0 0 {name=MLS W=400 L=0.5 nf=40 ad=58 as=58 pd=412 ps=412 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fixed sink, about 0.5 mA} 2172 -352 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 -260 2 0 {name=RS L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
T {1.1 kOhm, degenerates MLS} 2175 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 -1180 0 0 {name=RSRC L=235 model=res_high_po_0p69 spiceprefix=X mult=1}
T {0.45 V at 4 uA, no cascode} 2915 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -1060 0 0 {name=MSRC W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {source into OUT (N4)} 2912 -1032 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -700 0 0 {name=MCG W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {common gate, weak inversion, short for low noise} 2912 -672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -520 0 1 {name=MSINK W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion, 0.13 V headroom} 2888 -492 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 -400 0 0 {name=RSINK L=222.1 model=res_high_po_0p69 spiceprefix=X mult=1}
T {0.42 V at 4 uA} 2915 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 -700 0 0 {name=MNRC W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, gate on GATE as MCG} 3452 -672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 -520 0 0 {name=MNREF W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same unit as the sink} 3452 -492 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3440 -400 0 0 {name=RNREF L=222.1 model=res_high_po_0p69 spiceprefix=X mult=1}
T {as RSINK} 3455 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3220 -520 1 1 {name=RFN L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gate filter} 3235 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 -400 0 0 {name=CFN model=cap_mim_m3_1 W=23.21 L=23.21 MF=3 spiceprefix=X}
T {gate filter, three units} 3095 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -480 0 0 {name=MSTP W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {about 10 nA from the replica} 312 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 1 {name=MSTD W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail reference} 288 -32 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 790 -60 0 0 {name=MST W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, about 10 nA} 822 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -480 0 0 {name=MSC W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror, long for low offset} 652 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -480 0 0 {name=MSD W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror} 992 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -240 0 0 {name=MSA W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {senses IN, small against 7 pF} 652 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -240 0 0 {name=MSB W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {servo pair} 992 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=CS model=cap_mim_m3_1 W=23.21 L=23.21 MF=5 spiceprefix=X}
T {filter with RF, five units} 1915 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -1180 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -1180 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -1180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 -1120 0 0 {name=l4 sig_type=std_logic lab=SREFA}
C {devices/lab_wire.sym} 680 -1120 0 0 {name=l5 sig_type=std_logic lab=SREFB}
C {devices/lab_wire.sym} 920 -1120 0 0 {name=l6 sig_type=std_logic lab=SCPY}
C {devices/lab_pin.sym} 400 -1100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -1145 0 1 {name=l8 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 860 -1060 0 0 {name=l9 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 920 -980 3 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_wire.sym} 1380 -1040 0 0 {name=l11 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1340 -960 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -900 3 0 {name=l13 sig_type=std_logic lab=IB_AMP}
C {devices/lab_pin.sym} 1880 -920 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -920 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1820 -900 0 0 {name=l17 sig_type=std_logic lab=G1}
C {devices/lab_wire.sym} 2180 -1040 0 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 2520 -980 0 0 {name=l19 sig_type=std_logic lab=PCF}
C {devices/lab_pin.sym} 2680 -920 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -860 3 0 {name=l21 sig_type=std_logic lab=IB_AMP}
C {devices/lab_pin.sym} 2440 -480 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -380 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2160 -320 0 0 {name=l24 sig_type=std_logic lab=SLS}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -1180 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2900 -1120 0 0 {name=l27 sig_type=std_logic lab=SSRC}
C {devices/lab_pin.sym} 2820 -1060 0 0 {name=l28 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 3000 -700 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 -520 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2900 -460 0 0 {name=l31 sig_type=std_logic lab=SSINK}
C {devices/lab_pin.sym} 2860 -400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2500 -770 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 3440 -750 1 0 {name=l34 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3540 -700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3440 -610 0 0 {name=l36 sig_type=std_logic lab=DNREF}
C {devices/lab_pin.sym} 3540 -520 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3440 -460 0 0 {name=l38 sig_type=std_logic lab=SNREF}
C {devices/lab_pin.sym} 3400 -400 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3020 -520 0 0 {name=l40 sig_type=std_logic lab=NGF}
C {devices/lab_pin.sym} 3220 -480 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -560 1 0 {name=l42 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l43 sig_type=std_logic lab=PA}
C {devices/lab_wire.sym} 300 -220 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 890 -160 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 780 -420 0 0 {name=l46 sig_type=std_logic lab=DSA}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l47 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1100 -380 0 0 {name=l50 sig_type=std_logic lab=G1}
N 200 -1280 200 -1210 {lab=VDD}
N 180 -1180 160 -1180 {lab=VSS}
N 200 -1060 200 -1090 {lab=SREFA}
N 680 -1280 680 -1210 {lab=VDD}
N 660 -1180 640 -1180 {lab=VSS}
N 680 -1060 680 -1090 {lab=SREFB}
N 920 -1280 920 -1210 {lab=VDD}
N 900 -1180 880 -1180 {lab=VSS}
N 920 -1060 920 -1090 {lab=SCPY}
N 200 -1150 200 -1120 {lab=SREFA}
N 200 -1120 200 -1090 {lab=SREFA}
N 680 -1150 680 -1120 {lab=SREFB}
N 680 -1120 680 -1090 {lab=SREFB}
N 920 -1150 920 -1120 {lab=SCPY}
N 920 -1120 920 -1090 {lab=SCPY}
N 0 -1000 200 -1000 {lab=IB_FOL}
N 200 -1000 440 -1000 {lab=IB_FOL}
N 440 -1000 680 -1000 {lab=IB_FOL}
N 200 -1030 200 -1000 {lab=IB_FOL}
N 680 -1030 680 -1000 {lab=IB_FOL}
N 240 -1060 440 -1060 {lab=IB_FOL}
N 440 -1060 640 -1060 {lab=IB_FOL}
N 440 -1000 440 -1060 {lab=IB_FOL}
N 440 -1060 440 -1070 {lab=IB_FOL}
N 420 -1100 400 -1100 {lab=VSS}
N 440 -1130 440 -1145 {lab=PGF}
N 440 -1145 440 -1160 {lab=PGF}
N 440 -1220 440 -1280 {lab=VDD}
N 880 -1060 860 -1060 {lab=PGF}
N 920 -1030 920 -980 {lab=NG}
N 1380 -1280 1380 -1170 {lab=VDD}
N 1380 -1140 1380 -1170 {lab=VDD}
N 1380 -1110 1380 -1080 {lab=PA}
N 1380 -1080 1380 -1040 {lab=PA}
N 1380 -1040 1380 -990 {lab=PA}
N 1420 -1140 1460 -1140 {lab=PA}
N 1460 -1140 1460 -1080 {lab=PA}
N 1460 -1080 1380 -1080 {lab=PA}
N 1360 -960 1340 -960 {lab=VSS}
N 1380 -930 1380 -900 {lab=IB_AMP}
N 1980 -1280 1980 -1170 {lab=VDD}
N 1980 -1140 1980 -1170 {lab=VDD}
N 1980 -920 1880 -920 {lab=VDD}
N 2380 -1280 2380 -1170 {lab=VDD}
N 2380 -1140 2380 -1170 {lab=VDD}
N 2380 -920 2280 -920 {lab=VDD}
N 1820 -1140 1940 -1140 {lab=G1}
N 1820 -1140 1820 -1080 {lab=G1}
N 1820 -1080 2340 -1080 {lab=G1}
N 2340 -1080 2340 -1140 {lab=G1}
N 1820 -1080 1820 -900 {lab=G1}
N 1820 -900 1820 -760 {lab=G1}
N 1820 -760 1820 -730 {lab=G1}
N 1820 -670 1820 -640 {lab=IN}
N 1980 -1110 1980 -1040 {lab=D1}
N 1980 -1040 1980 -950 {lab=D1}
N 2380 -1110 2380 -1040 {lab=D1}
N 2380 -1040 2380 -950 {lab=D1}
N 1980 -1040 2180 -1040 {lab=D1}
N 2180 -1040 2380 -1040 {lab=D1}
N 2620 -980 2520 -980 {lab=PCF}
N 2520 -980 2420 -980 {lab=PCF}
N 2420 -980 2020 -980 {lab=PCF}
N 2420 -980 2420 -920 {lab=PCF}
N 2020 -980 2020 -920 {lab=PCF}
N 1980 -890 1980 -840 {lab=GATE}
N 2380 -890 2380 -840 {lab=GATE}
N 1980 -840 2380 -840 {lab=GATE}
N 2620 -1190 2620 -1280 {lab=VDD}
N 2620 -1130 2620 -980 {lab=PCF}
N 2620 -980 2620 -950 {lab=PCF}
N 2640 -920 2680 -920 {lab=VSS}
N 2620 -890 2620 -860 {lab=IB_AMP}
N 2380 -840 2380 -770 {lab=GATE}
N 2380 -770 2380 -560 {lab=GATE}
N 2380 -560 2380 -510 {lab=GATE}
N 2380 -560 2160 -560 {lab=GATE}
N 2160 -560 2160 -410 {lab=GATE}
N 2380 -450 2380 0 {lab=VSS}
N 2400 -480 2440 -480 {lab=VSS}
N 2160 -380 2260 -380 {lab=VSS}
N 2160 -350 2160 -320 {lab=SLS}
N 2160 -320 2160 -290 {lab=SLS}
N 2160 -230 2160 0 {lab=VSS}
N 2180 -260 2220 -260 {lab=VSS}
N 2900 -1280 2900 -1210 {lab=VDD}
N 2880 -1180 2860 -1180 {lab=VSS}
N 2900 -1150 2900 -1120 {lab=SSRC}
N 2900 -1120 2900 -1090 {lab=SSRC}
N 2900 -1060 2900 -1090 {lab=SSRC}
N 2860 -1060 2820 -1060 {lab=PGF}
N 2900 -1030 2900 -960 {lab=OUT}
N 2900 -960 2900 -730 {lab=OUT}
N 2900 -960 3720 -960 {lab=OUT}
N 2900 -700 3000 -700 {lab=VSS}
N 2900 -670 2900 -640 {lab=IN}
N 2900 -640 2900 -550 {lab=IN}
N 2900 -520 2800 -520 {lab=VSS}
N 2900 -490 2900 -460 {lab=SSINK}
N 2900 -460 2900 -430 {lab=SSINK}
N 2900 -370 2900 0 {lab=VSS}
N 2880 -400 2860 -400 {lab=VSS}
N 2380 -770 2500 -770 {lab=GATE}
N 2500 -770 2860 -770 {lab=GATE}
N 2860 -770 3400 -770 {lab=GATE}
N 2860 -770 2860 -700 {lab=GATE}
N 3400 -770 3400 -700 {lab=GATE}
N 3440 -730 3440 -750 {lab=NG}
N 3440 -700 3540 -700 {lab=VSS}
N 3440 -670 3440 -610 {lab=DNREF}
N 3440 -610 3440 -550 {lab=DNREF}
N 3440 -520 3540 -520 {lab=VSS}
N 3440 -490 3440 -460 {lab=SNREF}
N 3440 -460 3440 -430 {lab=SNREF}
N 3440 -370 3440 0 {lab=VSS}
N 3420 -400 3400 -400 {lab=VSS}
N 2940 -520 3020 -520 {lab=NGF}
N 3020 -520 3080 -520 {lab=NGF}
N 3080 -520 3190 -520 {lab=NGF}
N 3080 -520 3080 -430 {lab=NGF}
N 3080 -370 3080 0 {lab=VSS}
N 3220 -500 3220 -480 {lab=VSS}
N 3250 -520 3300 -520 {lab=NG}
N 3300 -520 3400 -520 {lab=NG}
N 3300 -520 3300 -560 {lab=NG}
N 1140 -1280 1140 -560 {lab=VDD}
N 1140 -560 980 -560 {lab=VDD}
N 980 -560 640 -560 {lab=VDD}
N 640 -560 300 -560 {lab=VDD}
N 300 -560 300 -510 {lab=VDD}
N 300 -480 300 -510 {lab=VDD}
N 640 -560 640 -510 {lab=VDD}
N 640 -480 640 -510 {lab=VDD}
N 980 -560 980 -510 {lab=VDD}
N 980 -480 980 -510 {lab=VDD}
N 260 -480 220 -480 {lab=PA}
N 300 -450 300 -220 {lab=NB}
N 300 -220 300 -120 {lab=NB}
N 300 -120 300 -90 {lab=NB}
N 300 -60 300 -30 {lab=VSS}
N 300 -30 300 0 {lab=VSS}
N 340 -60 380 -60 {lab=NB}
N 380 -60 770 -60 {lab=NB}
N 380 -60 380 -120 {lab=NB}
N 380 -120 300 -120 {lab=NB}
N 810 -60 810 -30 {lab=VSS}
N 810 -30 810 0 {lab=VSS}
N 810 -90 810 -160 {lab=TAIL}
N 640 -210 640 -160 {lab=TAIL}
N 640 -160 810 -160 {lab=TAIL}
N 810 -160 890 -160 {lab=TAIL}
N 890 -160 980 -160 {lab=TAIL}
N 980 -160 980 -210 {lab=TAIL}
N 600 -480 600 -400 {lab=DSA}
N 600 -400 640 -400 {lab=DSA}
N 640 -450 640 -420 {lab=DSA}
N 640 -420 640 -400 {lab=DSA}
N 640 -400 640 -270 {lab=DSA}
N 640 -420 780 -420 {lab=DSA}
N 780 -420 940 -420 {lab=DSA}
N 940 -420 940 -480 {lab=DSA}
N 980 -450 980 -380 {lab=G1}
N 980 -380 980 -270 {lab=G1}
N 0 -640 540 -640 {lab=IN}
N 540 -640 1820 -640 {lab=IN}
N 1820 -640 2900 -640 {lab=IN}
N 540 -640 540 -240 {lab=IN}
N 540 -240 600 -240 {lab=IN}
N 940 -240 900 -240 {lab=VRF}
N 640 -240 740 -240 {lab=VSS}
N 980 -240 1080 -240 {lab=VSS}
N 980 -380 1200 -380 {lab=G1}
N 1200 -380 1200 -760 {lab=G1}
N 1200 -760 1620 -760 {lab=G1}
N 1620 -760 1820 -760 {lab=G1}
N 0 -1280 200 -1280 {lab=VDD}
N 0 0 300 0 {lab=VSS}
N 2380 -1280 2620 -1280 {lab=VDD}
N 1980 -1280 2380 -1280 {lab=VDD}
N 1140 -1280 1380 -1280 {lab=VDD}
N 200 -1280 440 -1280 {lab=VDD}
N 1560 0 1900 0 {lab=VSS}
N 1900 0 2160 0 {lab=VSS}
N 300 0 810 0 {lab=VSS}
N 2620 -1280 2900 -1280 {lab=VDD}
N 1380 -1280 1620 -1280 {lab=VDD}
N 1620 -1280 1980 -1280 {lab=VDD}
N 920 -1280 1140 -1280 {lab=VDD}
N 680 -1280 920 -1280 {lab=VDD}
N 440 -1280 680 -1280 {lab=VDD}
N 3080 0 3440 0 {lab=VSS}
N 2380 0 2900 0 {lab=VSS}
N 2160 0 2380 0 {lab=VSS}
N 810 0 1560 0 {lab=VSS}
N 2900 0 3080 0 {lab=VSS}
T {divtail_follower} 0 -1710 0 0 0.8 0.8 {}
T {Regulated common-gate follower from IN to OUT} 0 -1610 0 0 0.4 0.4 {}
T {MCG passes the input current from IN to OUT. The amplifier MINA and MINB, with the cascodes MINCA and MINCB and the load RL, drives GATE and holds IN at a low impedance.} 0 -1550 0 0 0.3 0.3 {}
T {G1 is AC-coupled to IN through CCPL, and its DC level is set by the servo. The sources of the input devices are on VDD. MSU lifts G1 at start-up while GATE is near VDD.} 0 -1500 0 0 0.3 0.3 {}
T {The DC servo compares IN with VREF_IN, filtered by RVREF and CVREF, and drives its output current into G1. It holds IN at VREF_IN by setting the charge on CCPL.} 0 -1450 0 0 0.3 0.3 {}
T {The degenerated sink MLS at GATE takes a fixed copy of the replica's current through MPLSR, MLSR and RSR. RF and CS keep the replica's noise off the gate of MLS.} 0 -1400 0 0 0.3 0.3 {}
T {The source (RSRC, MSRC) and the sink (MSINK, RSINK) are copies of the IB_FOL reference. MNRC holds the drain of MNREF at the level of IN, as MCG holds the drain of MSINK.} 0 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 130 -320 1 1 {name=RVREF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {reference filter, keeps VREF_IN's} 20 -180 0 0 0.2 0.2 {}
T {noise out of the band} 20 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=CVREF model=cap_mim_m3_1 W=23.21 L=23.21 MF=3 spiceprefix=X}
T {three units} 215 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 130 -280 3 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 180 -320 0 0 {name=l91 sig_type=std_logic lab=VRF}
N 0 -320 100 -320 {lab=VREF_IN}
N 130 -300 130 -280 {lab=VSS}
N 160 -320 200 -320 {lab=VRF}
N 200 -320 200 -280 {lab=VRF}
N 200 -220 200 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -840 0 0 {name=MSU W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {start-up, off in operation} 1632 -812 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 -840 0 0 {name=l97 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1700 -840 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1620 -1280 1620 -870 {lab=VDD}
N 1580 -840 1540 -840 {lab=GATE}
N 1620 -840 1700 -840 {lab=VSS}
N 1620 -810 1620 -760 {lab=G1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -500 0 0 {name=MPLSR W=18.2 L=0.5 nf=1 ad=5.278 as=5.278 pd=36.98 ps=36.98 nrd=0.01593 nrs=0.01593 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {copy of MAMPREF at 1.3 times} 1572 -472 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l99 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1560 -560 1 0 {name=l100 sig_type=std_logic lab=VDD}
N 1520 -500 1480 -500 {lab=PA}
N 1560 -560 1560 -530 {lab=VDD}
N 1560 -530 1560 -500 {lab=VDD}
N 1560 -470 1560 -420 {lab=NLR}
N 1560 -420 1560 -380 {lab=NLR}
N 1560 -380 1560 -330 {lab=NLR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -300 0 0 {name=MLSR W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {replica of MLS, 1:40} 1572 -272 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 1520 -300 1500 -300 {lab=NLR}
N 1500 -300 1500 -420 {lab=NLR}
N 1500 -420 1560 -420 {lab=NLR}
N 1560 -300 1640 -300 {lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 -200 2 0 {name=RSR[39:0] L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
T {40 units of RS in series} 1575 -145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 -250 0 0 {name=l102 sig_type=std_logic lab=SLR}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l107 sig_type=std_logic lab=SLR,RSR_N[38:0]}
C {devices/lab_pin.sym} 1560 -170 0 1 {name=l108 sig_type=std_logic lab=RSR_N[38:0],VSS}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1560 -270 1560 -250 {lab=SLR}
N 1580 -200 1620 -200 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -380 1 1 {name=RF L=1812.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {keeps the replica's noise off MLS} 1775 -360 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1660 -380 0 0 {name=l104 sig_type=std_logic lab=NLR}
C {devices/lab_pin.sym} 1760 -340 3 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2060 -380 0 0 {name=l106 sig_type=std_logic lab=VS}
N 1560 -380 1660 -380 {lab=NLR}
N 1660 -380 1730 -380 {lab=NLR}
N 1760 -360 1760 -340 {lab=VSS}
N 1790 -380 1900 -380 {lab=VS}
N 1900 -380 2060 -380 {lab=VS}
N 2060 -380 2120 -380 {lab=VS}
N 1900 -380 1900 -330 {lab=VS}
N 1900 -270 1900 0 {lab=VSS}
