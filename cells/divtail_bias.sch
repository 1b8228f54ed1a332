v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1080 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -720 0 1 {name=p3 lab=IREF}
C {devices/iopin.sym} 3720 -840 0 0 {name=p4 lab=IB_FOL}
C {devices/iopin.sym} 3720 -800 0 0 {name=p5 lab=IB_AMP}
C {devices/iopin.sym} 3720 -760 0 0 {name=p6 lab=IB_SH}
C {devices/iopin.sym} 3720 -720 0 0 {name=p7 lab=IB_GAIN}
C {devices/iopin.sym} 3720 -680 0 0 {name=p8 lab=IB_INT}
C {devices/iopin.sym} 3720 -640 0 0 {name=p9 lab=IB_BUF}
C {devices/opin.sym} 3720 -880 0 0 {name=p10 lab=VREF_IN}
C {sky130_fd_pr/nfet_01v8.sym} 280 -520 0 0 {name=MREFCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -280 0 0 {name=MREFA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -120 0 0 {name=RREFA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 520 -520 0 0 {name=MREFCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=MREFB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -120 0 0 {name=RREFB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -610 0 0 {name=RCAS L=14.88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 840 -520 0 0 {name=MPVC W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -280 0 0 {name=MPV W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -120 0 0 {name=RPV L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -980 0 0 {name=MPVD W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -980 0 0 {name=MVREF W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -120 0 0 {name=RVREF L=113.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -520 0 0 {name=MFOLCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -280 0 0 {name=MFOLA W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 -120 0 0 {name=RFOLA L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -520 0 0 {name=MFOLCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -280 0 0 {name=MFOLB W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1580 -120 0 0 {name=RFOLB L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -520 0 0 {name=MAMPCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=MAMPA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -120 0 0 {name=RAMPA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -520 0 0 {name=MAMPCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -280 0 0 {name=MAMPB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2060 -120 0 0 {name=RAMPB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -520 0 0 {name=MSHC W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -280 0 0 {name=MSH W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -120 0 0 {name=RSH L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -520 0 0 {name=MGAINCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -280 0 0 {name=MGAINA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 -120 0 0 {name=RGAINA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -520 0 0 {name=MGAINCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -280 0 0 {name=MGAINB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 -120 0 0 {name=RGAINB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -520 0 0 {name=MINTC W=1.14 L=1 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 nrd=0.2544 nrs=0.2544 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -280 0 0 {name=MINT W=1.14 L=2 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 nrd=0.2544 nrs=0.2544 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3020 -120 0 0 {name=RINT L=180.81 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -520 0 0 {name=MBUFCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -280 0 0 {name=MBUFA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 -120 0 0 {name=RBUFA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -520 0 0 {name=MBUFCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -280 0 0 {name=MBUFB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 -120 0 0 {name=RBUFB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {5 uA unit, moderate inversion} 312 -252 0 0 0.2 0.2 {}
T {5 uA unit, moderate inversion} 552 -252 0 0 0.2 0.2 {}
T {0.1 V degeneration} 315 -90 0 0 0.2 0.2 {}
T {0.1 V degeneration} 555 -90 0 0 0.2 0.2 {}
T {mirror drain near 0.17 V} 435 -685 0 0 0.2 0.2 {}
T {long for low CLM error} 872 -952 0 0 0.2 0.2 {}
T {same poly and density as the sink} 1115 -90 0 0 0.2 0.2 {}
T {one tenth of a unit} 3032 -252 0 0 0.2 0.2 {}
T {4 uA unit, 8/2 um on 22 um} 1352 -252 0 0 0.2 0.2 {}
T {4 uA unit, 8/2 um on 22 um} 1592 -252 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 300 -200 0 0 {name=l3 sig_type=std_logic lab=SREFA}
C {devices/lab_pin.sym} 600 -520 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=SREFB}
C {devices/lab_wire.sym} 420 -400 0 0 {name=l7 sig_type=std_logic lab=DREF}
C {devices/lab_pin.sym} 360 -610 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 860 -400 0 0 {name=l11 sig_type=std_logic lab=DPV}
C {devices/lab_wire.sym} 860 -200 0 0 {name=l12 sig_type=std_logic lab=SPV}
C {devices/lab_wire.sym} 960 -920 0 0 {name=l13 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 1400 -520 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1340 -200 0 0 {name=l16 sig_type=std_logic lab=SFOLA}
C {devices/lab_pin.sym} 1640 -520 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1580 -200 0 0 {name=l19 sig_type=std_logic lab=SFOLB}
C {devices/lab_wire.sym} 1460 -400 0 0 {name=l20 sig_type=std_logic lab=DFOL}
C {devices/lab_pin.sym} 1880 -520 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -280 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1820 -200 0 0 {name=l23 sig_type=std_logic lab=SAMPA}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2060 -200 0 0 {name=l26 sig_type=std_logic lab=SAMPB}
C {devices/lab_wire.sym} 1940 -400 0 0 {name=l27 sig_type=std_logic lab=DAMP}
C {devices/lab_pin.sym} 2360 -520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 -280 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2300 -400 0 0 {name=l30 sig_type=std_logic lab=DSH}
C {devices/lab_wire.sym} 2300 -200 0 0 {name=l31 sig_type=std_logic lab=SSH}
C {devices/lab_pin.sym} 2600 -520 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 -280 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2540 -200 0 0 {name=l34 sig_type=std_logic lab=SGAINA}
C {devices/lab_pin.sym} 2840 -520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 -280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2780 -200 0 0 {name=l37 sig_type=std_logic lab=SGAINB}
C {devices/lab_wire.sym} 2660 -400 0 0 {name=l38 sig_type=std_logic lab=DGAIN}
C {devices/lab_pin.sym} 3080 -520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3020 -400 0 0 {name=l41 sig_type=std_logic lab=DINT}
C {devices/lab_wire.sym} 3020 -200 0 0 {name=l42 sig_type=std_logic lab=SINT}
C {devices/lab_pin.sym} 3320 -520 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3260 -200 0 0 {name=l45 sig_type=std_logic lab=SBUFA}
C {devices/lab_pin.sym} 3560 -520 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3560 -280 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3500 -200 0 0 {name=l48 sig_type=std_logic lab=SBUFB}
C {devices/lab_wire.sym} 3380 -400 0 0 {name=l49 sig_type=std_logic lab=DBUF}
C {devices/lab_wire.sym} 230 -340 0 0 {name=l50 sig_type=std_logic lab=NG}
N 300 -90 300 -60 {lab=VSS}
N 300 -60 300 0 {lab=VSS}
N 280 -120 280 -60 {lab=VSS}
N 280 -60 300 -60 {lab=VSS}
N 300 -520 360 -520 {lab=VSS}
N 300 -280 360 -280 {lab=VSS}
N 260 -440 260 -520 {lab=IREF}
N 260 -340 260 -280 {lab=NG}
N 300 -490 300 -400 {lab=DREF}
N 300 -400 300 -310 {lab=DREF}
N 300 -250 300 -200 {lab=SREFA}
N 300 -200 300 -150 {lab=SREFA}
N 540 -90 540 -60 {lab=VSS}
N 540 -60 540 0 {lab=VSS}
N 520 -120 520 -60 {lab=VSS}
N 520 -60 540 -60 {lab=VSS}
N 540 -520 600 -520 {lab=VSS}
N 540 -280 600 -280 {lab=VSS}
N 500 -440 500 -520 {lab=IREF}
N 500 -340 500 -280 {lab=NG}
N 540 -490 540 -400 {lab=DREF}
N 540 -400 540 -310 {lab=DREF}
N 540 -250 540 -200 {lab=SREFB}
N 540 -200 540 -150 {lab=SREFB}
N 300 -400 420 -400 {lab=DREF}
N 420 -400 540 -400 {lab=DREF}
N 300 -550 300 -580 {lab=NG}
N 300 -580 420 -580 {lab=NG}
N 420 -580 540 -580 {lab=NG}
N 540 -550 540 -580 {lab=NG}
N 400 -610 360 -610 {lab=VSS}
N 300 -580 200 -580 {lab=NG}
N 200 -580 200 -340 {lab=NG}
N 0 -720 420 -720 {lab=IREF}
N 420 -720 700 -720 {lab=IREF}
N 700 -720 700 -440 {lab=IREF}
N 420 -720 420 -640 {lab=IREF}
N 860 -90 860 -60 {lab=VSS}
N 860 -60 860 0 {lab=VSS}
N 840 -120 840 -60 {lab=VSS}
N 840 -60 860 -60 {lab=VSS}
N 860 -520 920 -520 {lab=VSS}
N 860 -280 920 -280 {lab=VSS}
N 820 -440 820 -520 {lab=IREF}
N 820 -340 820 -280 {lab=NG}
N 860 -490 860 -400 {lab=DPV}
N 860 -400 860 -310 {lab=DPV}
N 860 -250 860 -200 {lab=SPV}
N 860 -200 860 -150 {lab=SPV}
N 860 -550 860 -920 {lab=PV}
N 860 -920 860 -950 {lab=PV}
N 820 -980 820 -920 {lab=PV}
N 820 -920 860 -920 {lab=PV}
N 860 -920 960 -920 {lab=PV}
N 960 -920 1060 -920 {lab=PV}
N 1060 -920 1060 -980 {lab=PV}
N 860 -980 860 -1010 {lab=VDD}
N 860 -1010 860 -1080 {lab=VDD}
N 1100 -980 1100 -1010 {lab=VDD}
N 1100 -1010 1100 -1080 {lab=VDD}
N 1100 -90 1100 -60 {lab=VSS}
N 1100 -60 1100 0 {lab=VSS}
N 1080 -120 1080 -60 {lab=VSS}
N 1080 -60 1100 -60 {lab=VSS}
N 1100 -950 1100 -880 {lab=VREF_IN}
N 1100 -880 1100 -150 {lab=VREF_IN}
N 1100 -880 3720 -880 {lab=VREF_IN}
N 1340 -90 1340 -60 {lab=VSS}
N 1340 -60 1340 0 {lab=VSS}
N 1320 -120 1320 -60 {lab=VSS}
N 1320 -60 1340 -60 {lab=VSS}
N 1340 -520 1400 -520 {lab=VSS}
N 1340 -280 1400 -280 {lab=VSS}
N 1300 -440 1300 -520 {lab=IREF}
N 1300 -340 1300 -280 {lab=NG}
N 1340 -490 1340 -400 {lab=DFOL}
N 1340 -400 1340 -310 {lab=DFOL}
N 1340 -250 1340 -200 {lab=SFOLA}
N 1340 -200 1340 -150 {lab=SFOLA}
N 1580 -90 1580 -60 {lab=VSS}
N 1580 -60 1580 0 {lab=VSS}
N 1560 -120 1560 -60 {lab=VSS}
N 1560 -60 1580 -60 {lab=VSS}
N 1580 -520 1640 -520 {lab=VSS}
N 1580 -280 1640 -280 {lab=VSS}
N 1540 -440 1540 -520 {lab=IREF}
N 1540 -340 1540 -280 {lab=NG}
N 1580 -490 1580 -400 {lab=DFOL}
N 1580 -400 1580 -310 {lab=DFOL}
N 1580 -250 1580 -200 {lab=SFOLB}
N 1580 -200 1580 -150 {lab=SFOLB}
N 1340 -400 1460 -400 {lab=DFOL}
N 1460 -400 1580 -400 {lab=DFOL}
N 1340 -550 1340 -580 {lab=IB_FOL}
N 1340 -580 1580 -580 {lab=IB_FOL}
N 1580 -550 1580 -580 {lab=IB_FOL}
N 1580 -580 1580 -840 {lab=IB_FOL}
N 1580 -840 3720 -840 {lab=IB_FOL}
N 1820 -90 1820 -60 {lab=VSS}
N 1820 -60 1820 0 {lab=VSS}
N 1800 -120 1800 -60 {lab=VSS}
N 1800 -60 1820 -60 {lab=VSS}
N 1820 -520 1880 -520 {lab=VSS}
N 1820 -280 1880 -280 {lab=VSS}
N 1780 -440 1780 -520 {lab=IREF}
N 1780 -340 1780 -280 {lab=NG}
N 1820 -490 1820 -400 {lab=DAMP}
N 1820 -400 1820 -310 {lab=DAMP}
N 1820 -250 1820 -200 {lab=SAMPA}
N 1820 -200 1820 -150 {lab=SAMPA}
N 2060 -90 2060 -60 {lab=VSS}
N 2060 -60 2060 0 {lab=VSS}
N 2040 -120 2040 -60 {lab=VSS}
N 2040 -60 2060 -60 {lab=VSS}
N 2060 -520 2120 -520 {lab=VSS}
N 2060 -280 2120 -280 {lab=VSS}
N 2020 -440 2020 -520 {lab=IREF}
N 2020 -340 2020 -280 {lab=NG}
N 2060 -490 2060 -400 {lab=DAMP}
N 2060 -400 2060 -310 {lab=DAMP}
N 2060 -250 2060 -200 {lab=SAMPB}
N 2060 -200 2060 -150 {lab=SAMPB}
N 1820 -400 1940 -400 {lab=DAMP}
N 1940 -400 2060 -400 {lab=DAMP}
N 1820 -550 1820 -580 {lab=IB_AMP}
N 1820 -580 2060 -580 {lab=IB_AMP}
N 2060 -550 2060 -580 {lab=IB_AMP}
N 2060 -580 2060 -800 {lab=IB_AMP}
N 2060 -800 3720 -800 {lab=IB_AMP}
N 2300 -90 2300 -60 {lab=VSS}
N 2300 -60 2300 0 {lab=VSS}
N 2280 -120 2280 -60 {lab=VSS}
N 2280 -60 2300 -60 {lab=VSS}
N 2300 -520 2360 -520 {lab=VSS}
N 2300 -280 2360 -280 {lab=VSS}
N 2260 -440 2260 -520 {lab=IREF}
N 2260 -340 2260 -280 {lab=NG}
N 2300 -490 2300 -400 {lab=DSH}
N 2300 -400 2300 -310 {lab=DSH}
N 2300 -250 2300 -200 {lab=SSH}
N 2300 -200 2300 -150 {lab=SSH}
N 2300 -550 2300 -760 {lab=IB_SH}
N 2300 -760 3720 -760 {lab=IB_SH}
N 2540 -90 2540 -60 {lab=VSS}
N 2540 -60 2540 0 {lab=VSS}
N 2520 -120 2520 -60 {lab=VSS}
N 2520 -60 2540 -60 {lab=VSS}
N 2540 -520 2600 -520 {lab=VSS}
N 2540 -280 2600 -280 {lab=VSS}
N 2500 -440 2500 -520 {lab=IREF}
N 2500 -340 2500 -280 {lab=NG}
N 2540 -490 2540 -400 {lab=DGAIN}
N 2540 -400 2540 -310 {lab=DGAIN}
N 2540 -250 2540 -200 {lab=SGAINA}
N 2540 -200 2540 -150 {lab=SGAINA}
N 2780 -90 2780 -60 {lab=VSS}
N 2780 -60 2780 0 {lab=VSS}
N 2760 -120 2760 -60 {lab=VSS}
N 2760 -60 2780 -60 {lab=VSS}
N 2780 -520 2840 -520 {lab=VSS}
N 2780 -280 2840 -280 {lab=VSS}
N 2740 -440 2740 -520 {lab=IREF}
N 2740 -340 2740 -280 {lab=NG}
N 2780 -490 2780 -400 {lab=DGAIN}
N 2780 -400 2780 -310 {lab=DGAIN}
N 2780 -250 2780 -200 {lab=SGAINB}
N 2780 -200 2780 -150 {lab=SGAINB}
N 2540 -400 2660 -400 {lab=DGAIN}
N 2660 -400 2780 -400 {lab=DGAIN}
N 2540 -550 2540 -580 {lab=IB_GAIN}
N 2540 -580 2780 -580 {lab=IB_GAIN}
N 2780 -550 2780 -580 {lab=IB_GAIN}
N 2780 -580 2780 -720 {lab=IB_GAIN}
N 2780 -720 3720 -720 {lab=IB_GAIN}
N 3020 -90 3020 -60 {lab=VSS}
N 3020 -60 3020 0 {lab=VSS}
N 3000 -120 3000 -60 {lab=VSS}
N 3000 -60 3020 -60 {lab=VSS}
N 3020 -520 3080 -520 {lab=VSS}
N 3020 -280 3080 -280 {lab=VSS}
N 2980 -440 2980 -520 {lab=IREF}
N 2980 -340 2980 -280 {lab=NG}
N 3020 -490 3020 -400 {lab=DINT}
N 3020 -400 3020 -310 {lab=DINT}
N 3020 -250 3020 -200 {lab=SINT}
N 3020 -200 3020 -150 {lab=SINT}
N 3020 -550 3020 -680 {lab=IB_INT}
N 3020 -680 3720 -680 {lab=IB_INT}
N 3260 -90 3260 -60 {lab=VSS}
N 3260 -60 3260 0 {lab=VSS}
N 3240 -120 3240 -60 {lab=VSS}
N 3240 -60 3260 -60 {lab=VSS}
N 3260 -520 3320 -520 {lab=VSS}
N 3260 -280 3320 -280 {lab=VSS}
N 3220 -440 3220 -520 {lab=IREF}
N 3220 -340 3220 -280 {lab=NG}
N 3260 -490 3260 -400 {lab=DBUF}
N 3260 -400 3260 -310 {lab=DBUF}
N 3260 -250 3260 -200 {lab=SBUFA}
N 3260 -200 3260 -150 {lab=SBUFA}
N 3500 -90 3500 -60 {lab=VSS}
N 3500 -60 3500 0 {lab=VSS}
N 3480 -120 3480 -60 {lab=VSS}
N 3480 -60 3500 -60 {lab=VSS}
N 3500 -520 3560 -520 {lab=VSS}
N 3500 -280 3560 -280 {lab=VSS}
N 3460 -440 3460 -520 {lab=IREF}
N 3460 -340 3460 -280 {lab=NG}
N 3500 -490 3500 -400 {lab=DBUF}
N 3500 -400 3500 -310 {lab=DBUF}
N 3500 -250 3500 -200 {lab=SBUFB}
N 3500 -200 3500 -150 {lab=SBUFB}
N 3260 -400 3380 -400 {lab=DBUF}
N 3380 -400 3500 -400 {lab=DBUF}
N 3260 -550 3260 -580 {lab=IB_BUF}
N 3260 -580 3500 -580 {lab=IB_BUF}
N 3500 -550 3500 -580 {lab=IB_BUF}
N 3500 -580 3500 -640 {lab=IB_BUF}
N 3500 -640 3720 -640 {lab=IB_BUF}
N 200 -340 230 -340 {lab=NG}
N 230 -340 260 -340 {lab=NG}
N 260 -340 500 -340 {lab=NG}
N 500 -340 820 -340 {lab=NG}
N 820 -340 1300 -340 {lab=NG}
N 1300 -340 1540 -340 {lab=NG}
N 1540 -340 1780 -340 {lab=NG}
N 1780 -340 2020 -340 {lab=NG}
N 2020 -340 2260 -340 {lab=NG}
N 2260 -340 2500 -340 {lab=NG}
N 2500 -340 2740 -340 {lab=NG}
N 2740 -340 2980 -340 {lab=NG}
N 2980 -340 3220 -340 {lab=NG}
N 3220 -340 3460 -340 {lab=NG}
N 260 -440 500 -440 {lab=IREF}
N 500 -440 700 -440 {lab=IREF}
N 700 -440 820 -440 {lab=IREF}
N 820 -440 1300 -440 {lab=IREF}
N 1300 -440 1540 -440 {lab=IREF}
N 1540 -440 1780 -440 {lab=IREF}
N 1780 -440 2020 -440 {lab=IREF}
N 2020 -440 2260 -440 {lab=IREF}
N 2260 -440 2500 -440 {lab=IREF}
N 2500 -440 2740 -440 {lab=IREF}
N 2740 -440 2980 -440 {lab=IREF}
N 2980 -440 3220 -440 {lab=IREF}
N 3220 -440 3460 -440 {lab=IREF}
N 0 -1080 860 -1080 {lab=VDD}
N 860 -1080 1100 -1080 {lab=VDD}
N 0 0 300 0 {lab=VSS}
N 300 0 540 0 {lab=VSS}
N 540 0 860 0 {lab=VSS}
N 860 0 1100 0 {lab=VSS}
N 1100 0 1340 0 {lab=VSS}
N 1340 0 1580 0 {lab=VSS}
N 1580 0 1820 0 {lab=VSS}
N 1820 0 2060 0 {lab=VSS}
N 2060 0 2300 0 {lab=VSS}
N 2300 0 2540 0 {lab=VSS}
N 2540 0 2780 0 {lab=VSS}
N 2780 0 3020 0 {lab=VSS}
N 3020 0 3260 0 {lab=VSS}
N 3260 0 3500 0 {lab=VSS}
T {divtail_bias} 0 -1300 0 0 0.8 0.8 {}
T {Cascoded NMOS mirrors from IREF to the block biases and VREF_IN} 0 -1210 0 0 0.4 0.4 {}
T {IREF ends in the degenerated NMOS units MREFA and MREFB. RCAS sets the cascode gate (the IREF pin) above the mirror gate NG, so every mirror device sits at the same drain voltage and every output keeps compliance down to about 0.4 V.} 0 80 0 0 0.3 0.3 {}
T {VREF_IN is 5 uA through 114 kOhm of the same 0.35 um poly as the follower sink, so it follows the sink drop over the resistor corners and leaves the sink 0.15 V.} 0 140 0 0 0.3 0.3 {}
