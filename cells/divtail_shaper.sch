v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=N4}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=VTCD}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=IB_SH}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RPB L=59.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=VSS}
T {degeneration for low noise} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPB W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=IB_SH}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=IB_SH}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
T {5 uA input diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RPN L=298.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 lab=PN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
T {degeneration for low noise} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPN W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l16 lab=PN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 lab=IB_SH}
C {devices/lab_pin.sym} 920 30 0 1 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l19 lab=VDD}
T {1 uA to the NMOS diode} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RPR L=49.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l21 lab=PR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=VSS}
T {degeneration for low noise} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPR W=48 L=4 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=PR}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l24 lab=IB_SH}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 lab=VR}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l26 lab=VDD}
T {reference current} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l27 lab=NBIAS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 lab=NBIAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l30 lab=VSS}
T {NMOS bias diode} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNT4 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 lab=T4S}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l32 lab=NBIAS}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l34 lab=VSS}
T {gm4 tail 4 uA} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNSW W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=T4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l36 lab=VTCD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l37 lab=T4S}
C {devices/lab_pin.sym} 20 200 0 1 {name=l38 lab=VSS}
T {VTCD low turns gm4 off} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNZ W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l39 lab=VB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=VB}
C {devices/lab_pin.sym} 320 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l42 lab=VSS}
T {near zero-TC current density} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RTRIM L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l43 lab=VR}
C {devices/lab_pin.sym} 600 230 0 1 {name=l44 lab=VB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l45 lab=VSS}
T {sets Vr above the zero-TC Vgs} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CVR model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l46 lab=VR}
C {devices/lab_pin.sym} 900 230 0 1 {name=l47 lab=VSS}
T {filters the reference noise} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN4A W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l48 lab=D4A}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l49 lab=VR}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l50 lab=S4A}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l51 lab=VSS}
T {small gate at N4} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MN4B W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l52 lab=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l53 lab=N4}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l54 lab=S4B}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l55 lab=VSS}
T {small gate at N4} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=R4A L=40.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l56 lab=S4A}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l57 lab=T4}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l58 lab=VSS}
T {degeneration sets gm4} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 200 0 0 {name=R4B L=40.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l59 lab=S4B}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l60 lab=T4}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l61 lab=VSS}
T {degeneration sets gm4} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP4A W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l62 lab=P4A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l63 lab=D4A}
C {devices/lab_pin.sym} 20 430 0 1 {name=l64 lab=D4A}
C {devices/lab_pin.sym} 20 400 0 1 {name=l65 lab=VDD}
T {small mirror for a fast pole} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MP4B W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l66 lab=P4B}
C {devices/lab_pin.sym} 280 400 0 0 {name=l67 lab=D4A}
C {devices/lab_pin.sym} 320 430 0 1 {name=l68 lab=X}
C {devices/lab_pin.sym} 320 400 0 1 {name=l69 lab=VDD}
T {small mirror for a fast pole} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=R4C L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 600 430 0 1 {name=l71 lab=P4A}
C {devices/lab_pin.sym} 580 400 0 0 {name=l72 lab=VSS}
T {degeneration for low noise} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=R4D L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 900 430 0 1 {name=l74 lab=P4B}
C {devices/lab_pin.sym} 880 400 0 0 {name=l75 lab=VSS}
T {degeneration for low noise} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPINV W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l77 lab=VTCD}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l78 lab=VTCDB}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l79 lab=VDD}
T {static inverter} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNINV W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l80 lab=VTCDB}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l81 lab=VTCD}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l83 lab=VSS}
T {static inverter} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l85 lab=VTCD}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l86 lab=D4A}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l87 lab=VDD}
T {holds the gm4 mirror off} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNOFF W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l88 lab=X}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l89 lab=VTCDB}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l90 lab=VR}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l91 lab=VSS}
T {grounds X when gm4 is off} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R3 L=315.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l92 lab=N4}
C {devices/lab_pin.sym} 0 630 0 1 {name=l93 lab=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 lab=VSS}
T {gm3, linear and quiet} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=RTC L=796.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 1 {name=l95 lab=X}
C {devices/lab_pin.sym} 300 630 0 1 {name=l96 lab=VR}
C {devices/lab_pin.sym} 280 600 0 0 {name=l97 lab=VSS}
T {tail zero with C3} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=26 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l98 lab=X}
C {devices/lab_pin.sym} 600 630 0 1 {name=l99 lab=VSS}
T {tail zero with Rtc} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l100 lab=N4}
C {devices/lab_pin.sym} 900 630 0 1 {name=l101 lab=VSS}
T {sets tau4 with gm3, about 80 fF total with the follower} 940 640 0 0 0.2 0.2 {}
