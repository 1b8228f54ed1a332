v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1080 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -360 0 1 {name=p3 lab=IN}
C {devices/opin.sym} 2840 -660 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VREF_IN}
C {devices/iopin.sym} 0 -800 0 1 {name=p6 lab=IB_FOL}
C {devices/iopin.sym} 0 -440 0 1 {name=p7 lab=IB_AMP}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -980 0 0 {name=RREFA L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
T {same 0.69 um unit as RSRC} 215 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -860 0 1 {name=MREFA W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 40/2 um as MSRC} 188 -832 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 -980 0 0 {name=RREFB L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
T {same 0.69 um unit as RSRC} 695 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -860 0 0 {name=MREFB W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 40/2 um as MSRC} 692 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -900 2 1 {name=RFP L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gate filter, corner 16 kHz} 455 -852 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -990 2 1 {name=CFP model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 -980 0 0 {name=RSRC L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
T {0.41 V with no cascode, 0.69 um to match} 2295 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -860 0 0 {name=MSRC W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 -980 0 0 {name=RCPY L=171.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -860 0 0 {name=MCPY W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 -260 0 0 {name=MNREF W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same unit as the sink} 2652 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 -130 0 0 {name=RNREF L=177.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -260 1 1 {name=RFN L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gate filter, corner 16 kHz} 2430 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -80 0 0 {name=CFN model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -260 0 1 {name=MSINK W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion, 0.13 V headroom} 2268 -232 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 -130 0 0 {name=RSINK L=177.7 model=res_high_po_0p69 spiceprefix=X mult=1}
T {0.42 V for 0.44 pA/rtHz} 2295 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -580 0 0 {name=MCG W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, weak inversion for gm at 5 uA} 2292 -552 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -860 0 0 {name=MAMPREF W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {one ninetieth of the input device} 1452 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -740 0 0 {name=MAMPREFC W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -590 0 0 {name=RAMPCAS L=31.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate drop} 1455 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -480 3 0 {name=RBIAS L=1812.94 model=res_high_po_0p35 spiceprefix=X mult=1}
T {DC bias only, corner 7 kHz} 1340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -420 0 0 {name=CCPL model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
T {large against the input device} 1715 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -860 0 0 {name=MIN W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.000403 nrs=0.000403 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {720 um, 9.4 mS at 900 uA for noise} 1872 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -670 2 1 {name=RCASF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate filter} 2085 -630 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -900 2 1 {name=CCASF model=cap_mim_m3_1 W=23.21 L=23.21 MF=9 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -740 0 1 {name=MINC W=720 L=0.5 nf=72 ad=104.4 as=104.4 pd=740.88 ps=740.88 nrd=0.000403 nrs=0.000403 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MIN, removes Miller capacitance} 1848 -712 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1860 -180 0 0 {name=RLOAD L=12.36 model=res_high_po_1p41 spiceprefix=X mult=1}
T {sets A near 14} 1875 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -220 0 0 {name=MTRIM W=320 L=0.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 nrd=0.0009062 nrs=0.0009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {servo trim, about 250 uA} 1632 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 -100 0 0 {name=RTRIM L=3.23 model=res_high_po_1p41 spiceprefix=X mult=1}
T {degenerated for low noise} 1635 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -220 1 1 {name=RVREF L=906.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {reference filter} 1400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -90 0 0 {name=CVREF model=cap_mim_m3_1 W=24.905 L=24.905 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -860 0 1 {name=MTAIL W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {servo tail, about 2 uA} 1188 -832 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -220 0 0 {name=MSERVOA W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {well at VDD raises the tail} 572 -192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -220 0 1 {name=MSERVOB W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 1 {name=MSERVOC W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {long, high Vgs for balance} 548 -72 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MSERVOD W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CSERVO model=cap_mim_m3_1 W=21.54 L=21.54 MF=9 spiceprefix=X}
T {servo pole} 1015 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -980 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -980 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 -920 0 0 {name=l3 sig_type=std_logic lab=SREFA}
C {devices/lab_wire.sym} 680 -920 0 0 {name=l4 sig_type=std_logic lab=SREFB}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -945 0 1 {name=l8 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 880 -980 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 920 -920 0 0 {name=l11 sig_type=std_logic lab=SCPY}
C {devices/lab_pin.sym} 860 -860 0 0 {name=l13 sig_type=std_logic lab=PGF}
C {devices/lab_wire.sym} 1440 -800 0 0 {name=l15 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1540 -740 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l17 sig_type=std_logic lab=IB_AMP}
C {devices/lab_wire.sym} 1400 -660 0 0 {name=l18 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -520 0 1 {name=l20 sig_type=std_logic lab=IB_AMP}
C {devices/lab_pin.sym} 1600 -440 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1200 -300 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1860 -800 0 0 {name=l23 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1760 -740 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1700 -600 0 0 {name=l25 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 2060 -670 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1980 -740 0 0 {name=l27 sig_type=std_logic lab=PCF}
C {devices/lab_pin.sym} 2100 -640 0 1 {name=l28 sig_type=std_logic lab=IB_AMP}
C {devices/lab_pin.sym} 2240 -980 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2280 -920 0 0 {name=l30 sig_type=std_logic lab=SSRC}
C {devices/lab_pin.sym} 2220 -860 0 0 {name=l32 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 2380 -580 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2160 -580 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -130 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2280 -195 0 0 {name=l38 sig_type=std_logic lab=SSINK}
C {devices/lab_pin.sym} 2740 -260 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2640 -195 0 0 {name=l41 sig_type=std_logic lab=SNREF}
C {devices/lab_pin.sym} 2500 -220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2350 -260 0 0 {name=l44 sig_type=std_logic lab=NGF}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 560 -145 0 0 {name=l47 sig_type=std_logic lab=DS1}
C {devices/lab_wire.sym} 1480 -160 0 0 {name=l48 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1100 -220 0 0 {name=l50 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 1390 -220 0 1 {name=l51 sig_type=std_logic lab=VREF_IN}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1620 -150 0 0 {name=l54 sig_type=std_logic lab=STRIM}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 -440 0 0 {name=MNRC W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -780 3 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2640 -520 1 0 {name=l42 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2560 -300 1 0 {name=l56 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2740 -440 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2640 -350 0 0 {name=l58 sig_type=std_logic lab=DNREF}
T {L = 2 um sets Rout, no cascode} 2292 -832 0 0 0.2 0.2 {}
T {same unit as RSRC} 935 -950 0 0 0.2 0.2 {}
T {copy into NG} 932 -832 0 0 0.2 0.2 {}
T {holds DNREF at the level of IN} 2652 -412 0 0 0.2 0.2 {}
T {same unit as RSINK} 2655 -100 0 0 0.2 0.2 {}
T {as MAMPREF} 1452 -712 0 0 0.2 0.2 {}
T {pair with MSERVOA} 848 -192 0 1 0.2 0.2 {}
T {mirror of MSERVOC} 872 -72 0 0 0.2 0.2 {}
T {filter with RFP} 425 -978 0 1 0.2 0.2 {}
T {filter with RFN} 2432 -170 0 0 0.2 0.2 {}
T {filter with RCASF} 2112 -820 0 0 0.2 0.2 {}
T {filter with RVREF} 1275 -42 0 0 0.2 0.2 {}
N 0 -1080 200 -1080 {lab=VDD}
N 200 -1080 440 -1080 {lab=VDD}
N 440 -1080 680 -1080 {lab=VDD}
N 680 -1080 920 -1080 {lab=VDD}
N 920 -1080 1200 -1080 {lab=VDD}
N 1200 -1080 1440 -1080 {lab=VDD}
N 1440 -1080 1860 -1080 {lab=VDD}
N 1860 -1080 2100 -1080 {lab=VDD}
N 2100 -1080 2280 -1080 {lab=VDD}
N 2280 -1080 2840 -1080 {lab=VDD}
N 0 0 560 0 {lab=VSS}
N 560 0 860 0 {lab=VSS}
N 860 0 1000 0 {lab=VSS}
N 1000 0 1260 0 {lab=VSS}
N 1260 0 1620 0 {lab=VSS}
N 1620 0 1860 0 {lab=VSS}
N 1860 0 2280 0 {lab=VSS}
N 2280 0 2420 0 {lab=VSS}
N 2420 0 2640 0 {lab=VSS}
N 2640 0 2840 0 {lab=VSS}
N 200 -1080 200 -1010 {lab=VDD}
N 200 -950 200 -920 {lab=SREFA}
N 200 -920 200 -890 {lab=SREFA}
N 200 -860 200 -890 {lab=SREFA}
N 180 -980 160 -980 {lab=VSS}
N 680 -1080 680 -1010 {lab=VDD}
N 680 -950 680 -920 {lab=SREFB}
N 680 -920 680 -890 {lab=SREFB}
N 680 -860 680 -890 {lab=SREFB}
N 660 -980 640 -980 {lab=VSS}
N 240 -860 440 -860 {lab=IB_FOL}
N 440 -860 640 -860 {lab=IB_FOL}
N 420 -900 400 -900 {lab=VSS}
N 440 -860 440 -870 {lab=IB_FOL}
N 440 -930 440 -945 {lab=PGF}
N 440 -945 440 -960 {lab=PGF}
N 440 -1020 440 -1080 {lab=VDD}
N 920 -1080 920 -1010 {lab=VDD}
N 920 -950 920 -920 {lab=SCPY}
N 920 -920 920 -890 {lab=SCPY}
N 920 -860 920 -890 {lab=SCPY}
N 900 -980 880 -980 {lab=VSS}
N 880 -860 860 -860 {lab=PGF}
N 1200 -1080 1200 -890 {lab=VDD}
N 1200 -860 1200 -890 {lab=VDD}
N 1440 -1080 1440 -890 {lab=VDD}
N 1440 -860 1440 -890 {lab=VDD}
N 1440 -830 1440 -800 {lab=DA}
N 1440 -800 1440 -770 {lab=DA}
N 1440 -740 1540 -740 {lab=VDD}
N 1400 -740 1380 -740 {lab=IB_AMP}
N 1240 -860 1320 -860 {lab=PA}
N 1320 -860 1400 -860 {lab=PA}
N 1320 -860 1320 -660 {lab=PA}
N 1320 -660 1320 -480 {lab=PA}
N 1440 -710 1440 -660 {lab=PA}
N 1440 -660 1400 -660 {lab=PA}
N 1400 -660 1320 -660 {lab=PA}
N 1420 -590 1400 -590 {lab=VSS}
N 1440 -660 1440 -620 {lab=PA}
N 1440 -560 1440 -520 {lab=IB_AMP}
N 1600 -460 1600 -440 {lab=VSS}
N 1320 -480 1570 -480 {lab=PA}
N 1200 -830 1200 -300 {lab=TAIL}
N 1200 -300 1200 -280 {lab=TAIL}
N 1860 -1080 1860 -890 {lab=VDD}
N 1860 -860 1860 -890 {lab=VDD}
N 1860 -830 1860 -800 {lab=D1}
N 1860 -800 1860 -770 {lab=D1}
N 1860 -740 1760 -740 {lab=VDD}
N 1820 -860 1700 -860 {lab=G1}
N 1700 -860 1700 -600 {lab=G1}
N 1700 -600 1700 -480 {lab=G1}
N 1700 -480 1700 -450 {lab=G1}
N 1630 -480 1700 -480 {lab=G1}
N 1700 -390 1700 -360 {lab=IN}
N 2080 -670 2060 -670 {lab=VSS}
N 1900 -740 1980 -740 {lab=PCF}
N 1980 -740 2100 -740 {lab=PCF}
N 2100 -740 2100 -870 {lab=PCF}
N 2100 -930 2100 -1080 {lab=VDD}
N 2100 -740 2100 -700 {lab=PCF}
N 2280 -1080 2280 -1010 {lab=VDD}
N 2280 -950 2280 -920 {lab=SSRC}
N 2280 -920 2280 -890 {lab=SSRC}
N 2280 -860 2280 -890 {lab=SSRC}
N 2260 -980 2240 -980 {lab=VSS}
N 2240 -860 2220 -860 {lab=PGF}
N 2280 -580 2380 -580 {lab=VSS}
N 2280 -660 2280 -610 {lab=OUT}
N 2280 -660 2840 -660 {lab=OUT}
N 1860 -710 1860 -580 {lab=GATE}
N 1860 -580 1860 -290 {lab=GATE}
N 1860 -290 1620 -290 {lab=GATE}
N 1860 -580 2160 -580 {lab=GATE}
N 2280 -260 2180 -260 {lab=VSS}
N 2280 -550 2280 -360 {lab=IN}
N 2280 -360 2280 -290 {lab=IN}
N 0 -360 520 -360 {lab=IN}
N 520 -360 1700 -360 {lab=IN}
N 1700 -360 2280 -360 {lab=IN}
N 2260 -130 2240 -130 {lab=VSS}
N 2280 -230 2280 -195 {lab=SSINK}
N 2280 -195 2280 -160 {lab=SSINK}
N 2280 -100 2280 0 {lab=VSS}
N 2640 -260 2740 -260 {lab=VSS}
N 2620 -130 2600 -130 {lab=VSS}
N 2640 -230 2640 -195 {lab=SNREF}
N 2640 -195 2640 -160 {lab=SNREF}
N 2640 -100 2640 0 {lab=VSS}
N 2560 -260 2600 -260 {lab=NG}
N 2500 -240 2500 -220 {lab=VSS}
N 2530 -260 2560 -260 {lab=NG}
N 2470 -260 2420 -260 {lab=NGF}
N 2420 -260 2350 -260 {lab=NGF}
N 2350 -260 2320 -260 {lab=NGF}
N 2420 -260 2420 -110 {lab=NGF}
N 2420 -50 2420 0 {lab=VSS}
N 560 -220 660 -220 {lab=VDD}
N 860 -220 760 -220 {lab=VDD}
N 560 -250 560 -280 {lab=TAIL}
N 560 -280 860 -280 {lab=TAIL}
N 860 -280 1200 -280 {lab=TAIL}
N 860 -280 860 -250 {lab=TAIL}
N 520 -360 520 -220 {lab=IN}
N 560 -100 560 -70 {lab=VSS}
N 860 -100 860 -70 {lab=VSS}
N 560 -190 560 -160 {lab=DS1}
N 560 -160 560 -145 {lab=DS1}
N 560 -145 560 -130 {lab=DS1}
N 860 -190 860 -160 {lab=VC}
N 860 -160 860 -130 {lab=VC}
N 560 -160 710 -160 {lab=DS1}
N 710 -160 710 -100 {lab=DS1}
N 600 -100 710 -100 {lab=DS1}
N 710 -100 820 -100 {lab=DS1}
N 560 -70 560 0 {lab=VSS}
N 860 -70 860 0 {lab=VSS}
N 860 -160 1000 -160 {lab=VC}
N 1000 -160 1480 -160 {lab=VC}
N 1480 -160 1540 -160 {lab=VC}
N 1540 -160 1540 -220 {lab=VC}
N 1000 -160 1000 -130 {lab=VC}
N 1000 -70 1000 0 {lab=VSS}
N 1360 -200 1360 -180 {lab=VSS}
N 900 -220 1100 -220 {lab=VRF}
N 1100 -220 1260 -220 {lab=VRF}
N 1260 -220 1330 -220 {lab=VRF}
N 1260 -220 1260 -120 {lab=VRF}
N 1260 -60 1260 0 {lab=VSS}
N 1620 -220 1720 -220 {lab=VSS}
N 1540 -220 1580 -220 {lab=VC}
N 1620 -290 1620 -250 {lab=GATE}
N 1600 -100 1580 -100 {lab=VSS}
N 1620 -190 1620 -150 {lab=STRIM}
N 1620 -150 1620 -130 {lab=STRIM}
N 1620 -70 1620 0 {lab=VSS}
N 1840 -180 1820 -180 {lab=VSS}
N 1860 -290 1860 -210 {lab=GATE}
N 1860 -150 1860 0 {lab=VSS}
N 0 -800 200 -800 {lab=IB_FOL}
N 200 -830 200 -800 {lab=IB_FOL}
N 200 -800 440 -800 {lab=IB_FOL}
N 440 -800 680 -800 {lab=IB_FOL}
N 680 -830 680 -800 {lab=IB_FOL}
N 440 -800 440 -860 {lab=IB_FOL}
N 920 -830 920 -780 {lab=NG}
N 2280 -830 2280 -660 {lab=OUT}
N 2160 -580 2200 -580 {lab=GATE}
N 2200 -580 2240 -580 {lab=GATE}
N 2200 -580 2200 -440 {lab=GATE}
N 2200 -440 2600 -440 {lab=GATE}
N 2640 -440 2740 -440 {lab=VSS}
N 2640 -470 2640 -520 {lab=NG}
N 2640 -410 2640 -350 {lab=DNREF}
N 2640 -350 2640 -290 {lab=DNREF}
N 2560 -260 2560 -300 {lab=NG}
T {divtail_follower} 0 -1300 0 0 0.8 0.8 {}
T {Regulated common-gate follower from IN to OUT} 0 -1210 0 0 0.4 0.4 {}
T {The regulating amplifier is one PMOS common-source device (MIN), so only one input device adds white noise. MIN is 720 um wide and carries 900 uA for low noise. Its gate is AC coupled to IN through CCPL and biased from MAMPREF through RBIAS, so IN does not follow VDD.} 0 80 0 0 0.3 0.3 {}
T {A slow servo (MSERVOA to MSERVOD) compares IN with the filtered VREF_IN and trims MTRIM at the amplifier output until IN equals VREF_IN. The servo crosses over above the RBIAS-CCPL corner, which keeps a notch out of the loop gain.} 0 140 0 0 0.3 0.3 {}
T {Units RREF/MREF, RSRC/MSRC and RCPY/MCPY are identical, and so are RNREF/MNREF and RSINK/MSINK. MNRC holds MNREF's drain at the level of IN, as MCG holds MSINK's, so the sink copies the source with no trim. RFP-CFP and RFN-CFN keep the reference noise off the sink and the source.} 0 200 0 0 0.3 0.3 {}
T {The PMOS units are 40/2 um and have no cascode, which leaves the source more drop at 1.71 V. The six unit resistors are 0.69 um wide for matching. Each MIM capacitor is an array of equal square units for the layout.} 0 260 0 0 0.3 0.3 {}
