v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -900 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -520 0 1 {name=p3 lab=N4}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=VTCD}
C {devices/iopin.sym} 2820 -600 0 0 {name=p5 lab=IB_SH}
C {sky130_fd_pr/res_high_po_0p35.sym} 2660 -800 0 0 {name=RPB L=59.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 2675 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -680 0 0 {name=MPB W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA input diode} 2672 -652 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -800 0 0 {name=RPN L=298.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 1855 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -680 0 0 {name=MPN W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA to the NMOS diode} 1852 -652 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 -800 0 0 {name=RPR L=49.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 2435 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -680 0 1 {name=MPR W=48 L=4 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference current} 2408 -652 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -140 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS bias diode} 1852 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1170 -140 0 1 {name=MNT4 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gm4 tail 4 uA} 1138 -112 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -260 0 0 {name=MNSW W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VTCD low turns gm4 off} 1162 -232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MNZ W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {near zero-TC current density} 2432 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 -440 0 0 {name=RTRIM L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets Vr so that N4 sits mid-window} 2435 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -480 0 0 {name=CVR model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {filters the reference noise} 2250 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -520 0 1 {name=MN4A W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small gate at N4} 1288 -492 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -520 0 0 {name=MN4B W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small gate at N4} 1012 -492 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -400 0 0 {name=R4A L=40.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration sets gm4} 1315 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -400 0 0 {name=R4B L=40.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration sets gm4} 1015 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -680 0 0 {name=MP4A W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {small mirror for a fast pole} 1312 -652 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -680 0 1 {name=MP4B W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {small mirror for a fast pole} 988 -652 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -800 0 0 {name=R4C L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 1315 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -800 0 0 {name=R4D L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 1015 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -680 0 1 {name=MPOFF W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the gm4 mirror off} 1572 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -680 2 1 {name=MPTIE W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {ties X to VR when VTCD is low, low-Vt PMOS because an NMOS at VR has no overdrive at ss, 0 C} 732 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -560 2 1 {name=R3 L=315.7 model=res_high_po_0p35 spiceprefix=X mult=1}
T {gm3, linear and quiet} 215 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -690 2 1 {name=RTC L=796.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {tail zero with C3} 435 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=26 spiceprefix=X}
T {tail zero with Rtc, 26 units} 515 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
T {one unit, sets tau4 with gm3, about 80 fF total with the follower} 115 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -560 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 -600 0 0 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 -690 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -680 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -680 0 0 {name=l5 sig_type=std_logic lab=VTCD}
C {devices/lab_pin.sym} 570 -780 1 0 {name=l6 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -680 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -520 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -520 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1000 -740 0 0 {name=l15 sig_type=std_logic lab=P4B}
C {devices/lab_wire.sym} 1300 -740 0 0 {name=l16 sig_type=std_logic lab=P4A}
C {devices/lab_wire.sym} 1000 -460 0 0 {name=l17 sig_type=std_logic lab=S4B}
C {devices/lab_wire.sym} 1300 -460 0 0 {name=l18 sig_type=std_logic lab=S4A}
C {devices/lab_wire.sym} 1240 -600 0 0 {name=l19 sig_type=std_logic lab=D4A}
C {devices/lab_pin.sym} 1380 -520 0 1 {name=l20 sig_type=std_logic lab=VR}
C {devices/lab_wire.sym} 1080 -330 0 0 {name=l21 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1250 -260 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 -260 0 0 {name=l23 sig_type=std_logic lab=VTCD}
C {devices/lab_wire.sym} 1150 -195 0 0 {name=l24 sig_type=std_logic lab=T4S}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l25 sig_type=std_logic lab=VTCD}
C {devices/lab_pin.sym} 1800 -800 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -680 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1840 -740 0 0 {name=l28 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1780 -680 0 0 {name=l29 sig_type=std_logic lab=IB_SH}
C {devices/lab_wire.sym} 1840 -400 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -680 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2420 -740 0 0 {name=l33 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2420 -355 0 0 {name=l35 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=l36 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2620 -800 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 -680 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2660 -740 0 0 {name=l39 sig_type=std_logic lab=PB}
N 0 -900 1000 -900 {lab=VDD}
N 1000 -900 1300 -900 {lab=VDD}
N 1300 -900 1560 -900 {lab=VDD}
N 1560 -900 1840 -900 {lab=VDD}
N 1840 -900 2120 -900 {lab=VDD}
N 2120 -900 2420 -900 {lab=VDD}
N 2420 -900 2660 -900 {lab=VDD}
N 2660 -900 2820 -900 {lab=VDD}
N 0 0 100 0 {lab=VSS}
N 100 0 500 0 {lab=VSS}
N 500 0 1150 0 {lab=VSS}
N 1150 0 1840 0 {lab=VSS}
N 1840 0 2120 0 {lab=VSS}
N 2120 0 2260 0 {lab=VSS}
N 2260 0 2420 0 {lab=VSS}
N 2420 0 2820 0 {lab=VSS}
N 0 -520 100 -520 {lab=N4}
N 100 -520 200 -520 {lab=N4}
N 200 -520 960 -520 {lab=N4}
N 100 -520 100 -230 {lab=N4}
N 100 -170 100 0 {lab=VSS}
N 180 -560 160 -560 {lab=VSS}
N 200 -520 200 -530 {lab=N4}
N 200 -590 200 -600 {lab=X}
N 200 -600 420 -600 {lab=X}
N 420 -600 500 -600 {lab=X}
N 500 -600 720 -600 {lab=X}
N 720 -600 800 -600 {lab=X}
N 800 -600 1000 -600 {lab=X}
N 500 -600 500 -230 {lab=X}
N 500 -170 500 0 {lab=VSS}
N 400 -690 380 -690 {lab=VSS}
N 420 -600 420 -660 {lab=X}
N 720 -680 780 -680 {lab=VDD}
N 720 -650 720 -600 {lab=X}
N 680 -680 660 -680 {lab=VTCD}
N 420 -720 420 -760 {lab=VR}
N 420 -760 570 -760 {lab=VR}
N 570 -760 720 -760 {lab=VR}
N 720 -760 720 -710 {lab=VR}
N 570 -760 570 -780 {lab=VR}
N 1000 -900 1000 -830 {lab=VDD}
N 1000 -770 1000 -740 {lab=P4B}
N 1000 -740 1000 -710 {lab=P4B}
N 1000 -650 1000 -600 {lab=X}
N 1000 -600 1000 -550 {lab=X}
N 1000 -490 1000 -460 {lab=S4B}
N 1000 -460 1000 -430 {lab=S4B}
N 1000 -370 1000 -330 {lab=T4}
N 980 -800 960 -800 {lab=VSS}
N 980 -400 960 -400 {lab=VSS}
N 1000 -680 900 -680 {lab=VDD}
N 1000 -520 1100 -520 {lab=VSS}
N 1300 -900 1300 -830 {lab=VDD}
N 1300 -770 1300 -740 {lab=P4A}
N 1300 -740 1300 -710 {lab=P4A}
N 1300 -650 1300 -620 {lab=D4A}
N 1300 -620 1300 -600 {lab=D4A}
N 1300 -600 1300 -550 {lab=D4A}
N 1300 -490 1300 -460 {lab=S4A}
N 1300 -460 1300 -430 {lab=S4A}
N 1300 -370 1300 -330 {lab=T4}
N 1280 -800 1260 -800 {lab=VSS}
N 1280 -400 1260 -400 {lab=VSS}
N 1300 -680 1400 -680 {lab=VDD}
N 1300 -520 1200 -520 {lab=VSS}
N 1040 -680 1160 -680 {lab=D4A}
N 1160 -680 1260 -680 {lab=D4A}
N 1300 -600 1240 -600 {lab=D4A}
N 1240 -600 1160 -600 {lab=D4A}
N 1160 -600 1160 -680 {lab=D4A}
N 1340 -520 1380 -520 {lab=VR}
N 1000 -330 1080 -330 {lab=T4}
N 1080 -330 1150 -330 {lab=T4}
N 1150 -330 1300 -330 {lab=T4}
N 1150 -260 1250 -260 {lab=VSS}
N 1150 -330 1150 -290 {lab=T4}
N 1110 -260 1090 -260 {lab=VTCD}
N 1150 -140 1150 -110 {lab=VSS}
N 1150 -230 1150 -195 {lab=T4S}
N 1150 -195 1150 -170 {lab=T4S}
N 1150 -110 1150 0 {lab=VSS}
N 1560 -680 1560 -710 {lab=VDD}
N 1560 -900 1560 -710 {lab=VDD}
N 1560 -650 1560 -620 {lab=D4A}
N 1560 -620 1300 -620 {lab=D4A}
N 1600 -680 1620 -680 {lab=VTCD}
N 1820 -800 1800 -800 {lab=VSS}
N 1840 -680 1940 -680 {lab=VDD}
N 1840 -140 1840 -110 {lab=VSS}
N 1840 -110 1840 0 {lab=VSS}
N 1840 -900 1840 -830 {lab=VDD}
N 1840 -770 1840 -740 {lab=PN}
N 1840 -740 1840 -710 {lab=PN}
N 1800 -680 1780 -680 {lab=IB_SH}
N 1840 -650 1840 -400 {lab=NBIAS}
N 1840 -400 1840 -200 {lab=NBIAS}
N 1840 -200 1840 -170 {lab=NBIAS}
N 1840 -200 1780 -200 {lab=NBIAS}
N 1780 -200 1780 -140 {lab=NBIAS}
N 1190 -140 1780 -140 {lab=NBIAS}
N 1780 -140 1800 -140 {lab=NBIAS}
N 2400 -800 2380 -800 {lab=VSS}
N 2420 -680 2320 -680 {lab=VDD}
N 2420 -900 2420 -830 {lab=VDD}
N 2420 -770 2420 -740 {lab=PR}
N 2420 -740 2420 -710 {lab=PR}
N 2400 -440 2380 -440 {lab=VSS}
N 2420 -650 2420 -560 {lab=VR}
N 2420 -560 2420 -470 {lab=VR}
N 2420 -300 2420 -270 {lab=VSS}
N 2420 -410 2420 -380 {lab=VB}
N 2420 -380 2420 -355 {lab=VB}
N 2420 -355 2420 -330 {lab=VB}
N 2420 -380 2360 -380 {lab=VB}
N 2360 -380 2360 -300 {lab=VB}
N 2360 -300 2380 -300 {lab=VB}
N 2420 -270 2420 0 {lab=VSS}
N 2420 -560 2260 -560 {lab=VR}
N 2260 -560 2260 -510 {lab=VR}
N 2260 -450 2260 0 {lab=VSS}
N 2260 -560 2220 -560 {lab=VR}
N 2640 -800 2620 -800 {lab=VSS}
N 2660 -680 2760 -680 {lab=VDD}
N 2660 -900 2660 -830 {lab=VDD}
N 2660 -770 2660 -740 {lab=PB}
N 2660 -740 2660 -710 {lab=PB}
N 2460 -680 2540 -680 {lab=IB_SH}
N 2540 -680 2620 -680 {lab=IB_SH}
N 2660 -650 2660 -600 {lab=IB_SH}
N 2660 -600 2820 -600 {lab=IB_SH}
N 2660 -600 2540 -600 {lab=IB_SH}
N 2540 -600 2540 -680 {lab=IB_SH}
T {divtail_shaper} 0 -1100 0 0 0.8 0.8 {}
T {gm3/gm4 shaper with tail cancellation at N4} 0 -1010 0 0 0.4 0.4 {}
