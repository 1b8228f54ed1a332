v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=IB_FOL}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=IB_AMP}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=IB_SH}
C {devices/iopin.sym} -200 -180 0 0 {name=p7 lab=IB_GAIN}
C {devices/iopin.sym} -200 -160 0 0 {name=p8 lab=IB_INT}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=IB_BUF}
C {devices/opin.sym} -200 -120 0 0 {name=p10 lab=VREF_IN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREFA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=DREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=NG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=SREFA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
T {5 uA unit, moderate inversion} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 0 0 0 {name=RREFA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l15 lab=SREFA}
C {devices/lab_pin.sym} 250 30 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 230 0 0 0 {name=l17 lab=VSS}
T {0.1 V degeneration} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MREFCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l18 lab=NG}
C {devices/lab_pin.sym} 480 0 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 520 30 0 1 {name=l20 lab=DREF}
C {devices/lab_pin.sym} 520 0 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MREFB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l22 lab=DREF}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=NG}
C {devices/lab_pin.sym} 770 30 0 1 {name=l24 lab=SREFB}
C {devices/lab_pin.sym} 770 0 0 1 {name=l25 lab=VSS}
T {5 uA unit, moderate inversion} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RREFB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l26 lab=SREFB}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=VSS}
T {0.1 V degeneration} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MREFCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l29 lab=NG}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l31 lab=DREF}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=RCAS L=14.88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l34 lab=NG}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l35 lab=VSS}
T {mirror drain near 0.17 V} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MFOLA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l36 lab=DFOL}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l37 lab=NG}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l38 lab=SFOLA}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RFOLA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l40 lab=SFOLA}
C {devices/lab_pin.sym} 0 280 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MFOLCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l43 lab=IB_FOL}
C {devices/lab_pin.sym} 230 250 0 0 {name=l44 lab=IREF}
C {devices/lab_pin.sym} 270 280 0 1 {name=l45 lab=DFOL}
C {devices/lab_pin.sym} 270 250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MFOLB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l47 lab=DFOL}
C {devices/lab_pin.sym} 480 250 0 0 {name=l48 lab=NG}
C {devices/lab_pin.sym} 520 280 0 1 {name=l49 lab=SFOLB}
C {devices/lab_pin.sym} 520 250 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 250 0 0 {name=RFOLB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 220 0 1 {name=l51 lab=SFOLB}
C {devices/lab_pin.sym} 750 280 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 730 250 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MFOLCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l54 lab=IB_FOL}
C {devices/lab_pin.sym} 980 250 0 0 {name=l55 lab=IREF}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l56 lab=DFOL}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=MAMPA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 220 0 1 {name=l58 lab=DAMP}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l59 lab=NG}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l60 lab=SAMPA}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=RAMPA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l62 lab=SAMPA}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 250 0 0 {name=MAMPCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l65 lab=IB_AMP}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l67 lab=DAMP}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MAMPB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l69 lab=DAMP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l70 lab=NG}
C {devices/lab_pin.sym} 20 530 0 1 {name=l71 lab=SAMPB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 500 0 0 {name=RAMPB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 470 0 1 {name=l73 lab=SAMPB}
C {devices/lab_pin.sym} 250 530 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 230 500 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MAMPCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l76 lab=IB_AMP}
C {devices/lab_pin.sym} 480 500 0 0 {name=l77 lab=IREF}
C {devices/lab_pin.sym} 520 530 0 1 {name=l78 lab=DAMP}
C {devices/lab_pin.sym} 520 500 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MSH W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 1 {name=l80 lab=DSH}
C {devices/lab_pin.sym} 730 500 0 0 {name=l81 lab=NG}
C {devices/lab_pin.sym} 770 530 0 1 {name=l82 lab=SSH}
C {devices/lab_pin.sym} 770 500 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 500 0 0 {name=RSH L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l84 lab=SSH}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 980 500 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=MSHC W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l87 lab=IB_SH}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l88 lab=IREF}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l89 lab=DSH}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MGAINA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l91 lab=DGAIN}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l92 lab=NG}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l93 lab=SGAINA}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 500 0 0 {name=RGAINA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 470 0 1 {name=l95 lab=SGAINA}
C {devices/lab_pin.sym} 1750 530 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MGAINCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l98 lab=IB_GAIN}
C {devices/lab_pin.sym} -20 750 0 0 {name=l99 lab=IREF}
C {devices/lab_pin.sym} 20 780 0 1 {name=l100 lab=DGAIN}
C {devices/lab_pin.sym} 20 750 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=MGAINB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 720 0 1 {name=l102 lab=DGAIN}
C {devices/lab_pin.sym} 230 750 0 0 {name=l103 lab=NG}
C {devices/lab_pin.sym} 270 780 0 1 {name=l104 lab=SGAINB}
C {devices/lab_pin.sym} 270 750 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 750 0 0 {name=RGAINB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 720 0 1 {name=l106 lab=SGAINB}
C {devices/lab_pin.sym} 500 780 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 480 750 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=MGAINCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 720 0 1 {name=l109 lab=IB_GAIN}
C {devices/lab_pin.sym} 730 750 0 0 {name=l110 lab=IREF}
C {devices/lab_pin.sym} 770 780 0 1 {name=l111 lab=DGAIN}
C {devices/lab_pin.sym} 770 750 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MINT W=1.14 L=2 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 nrd=0.2544 nrs=0.2544 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l113 lab=DINT}
C {devices/lab_pin.sym} 980 750 0 0 {name=l114 lab=NG}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l115 lab=SINT}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l116 lab=VSS}
T {one tenth of a unit} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 750 0 0 {name=RINT L=180.81 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 720 0 1 {name=l117 lab=SINT}
C {devices/lab_pin.sym} 1250 780 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1230 750 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MINTC W=1.14 L=1 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 nrd=0.2544 nrs=0.2544 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l120 lab=IB_INT}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l121 lab=IREF}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l122 lab=DINT}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 750 0 0 {name=MBUFA W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 720 0 1 {name=l124 lab=DBUF}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l125 lab=NG}
C {devices/lab_pin.sym} 1770 780 0 1 {name=l126 lab=SBUFA}
C {devices/lab_pin.sym} 1770 750 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RBUFA L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l128 lab=SBUFA}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=MBUFCA W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 1 {name=l131 lab=IB_BUF}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l132 lab=IREF}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l133 lab=DBUF}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MBUFB W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l135 lab=DBUF}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l136 lab=NG}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l137 lab=SBUFB}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1000 0 0 {name=RBUFB L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 970 0 1 {name=l139 lab=SBUFB}
C {devices/lab_pin.sym} 750 1030 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MBUFCB W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l142 lab=IB_BUF}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l143 lab=IREF}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l144 lab=DBUF}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1000 0 0 {name=MPV W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 1 {name=l146 lab=DPV}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l147 lab=NG}
C {devices/lab_pin.sym} 1270 1030 0 1 {name=l148 lab=SPV}
C {devices/lab_pin.sym} 1270 1000 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1000 0 0 {name=RPV L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l150 lab=SPV}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1000 0 0 {name=MPVC W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 1 {name=l153 lab=PV}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l154 lab=IREF}
C {devices/lab_pin.sym} 1770 1030 0 1 {name=l155 lab=DPV}
C {devices/lab_pin.sym} 1770 1000 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=MPV W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l158 lab=PV}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l159 lab=PV}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l160 lab=VDD}
T {long for low CLM error} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1250 0 0 {name=MVREF W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 1220 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 230 1250 0 0 {name=l162 lab=PV}
C {devices/lab_pin.sym} 270 1280 0 1 {name=l163 lab=VREF_IN}
C {devices/lab_pin.sym} 270 1250 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1250 0 0 {name=RVREF L=109.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1220 0 1 {name=l165 lab=VREF_IN}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l167 lab=VSS}
T {same poly and density as the sink} 540 1290 0 0 0.2 0.2 {}
T {IREF ends in the degenerated NMOS units MREFA and MREFB. RCAS sets the cascode gate (the IREF pin) above the mirror gate NG, so every mirror device sits at the same drain voltage and every output keeps compliance down to about 0.4 V.} -200 -600 0 0 0.3 0.3 {}
T {VREF_IN is 5 uA through 110 kOhm of the same 0.35 um poly as the follower sink, so it follows the sink drop over the resistor corners.} -200 -800 0 0 0.3 0.3 {}
