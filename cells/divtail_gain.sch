v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -300 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -200 -260 0 0 {name=p7 lab=IB_GAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=IB_GAIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=IB_GAIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VDD}
T {10 uA input diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPN W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=IB_GAIN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 lab=VDD}
T {10 uA to the NMOS diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPS W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=IB_GAIN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l18 lab=VC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l19 lab=VDD}
T {10 uA reference stack} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNB W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l20 lab=NBIAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=NBIAS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l23 lab=VSS}
T {NMOS bias diode} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RCS L=151.02 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l24 lab=VC}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=VSS}
T {cascode gate above the reference} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNCM W=2 L=3.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l28 lab=VCM}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l30 lab=VSS}
T {near zero-TC current density} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNTP W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l31 lab=SP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l32 lab=NBIAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l34 lab=VSS}
T {80 uA tail, low Vdsat} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MNTN W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l35 lab=SN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l36 lab=NBIAS}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l38 lab=VSS}
T {80 uA tail, low Vdsat} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNIP W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l39 lab=DP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l40 lab=INP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l41 lab=SP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l42 lab=VSS}
T {small gate at N4} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNIN W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l43 lab=DN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l44 lab=INN}
C {devices/lab_pin.sym} 320 230 0 1 {name=l45 lab=SN}
C {devices/lab_pin.sym} 320 200 0 1 {name=l46 lab=VSS}
T {matches the INP device} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 0 0 {name=RDEG L=19.62 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l47 lab=SP}
C {devices/lab_pin.sym} 600 230 0 1 {name=l48 lab=SN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l49 lab=VSS}
T {sets the gain with the loads} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MNCP W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l50 lab=OUTN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l51 lab=VC}
C {devices/lab_pin.sym} 920 230 0 1 {name=l52 lab=DP}
C {devices/lab_pin.sym} 920 200 0 1 {name=l53 lab=VSS}
T {INP side drives OUTN for +5} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNCN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l54 lab=OUTP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 lab=VC}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l56 lab=DN}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l57 lab=VSS}
T {cascode keeps Miller off N4} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 200 0 0 {name=RLP L=96.68 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l60 lab=VSS}
T {load, ratio to RDEG sets gain} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 200 0 0 {name=RLN L=96.68 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l62 lab=OUTN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l63 lab=VSS}
T {load, ratio to RDEG sets gain} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CLP model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l64 lab=OUTP}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l65 lab=VSS}
T {sets tau_g with the load} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CLN model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l66 lab=OUTN}
C {devices/lab_pin.sym} 0 430 0 1 {name=l67 lab=VSS}
T {sets tau_g with the load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=RCMP L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l68 lab=OUTP}
C {devices/lab_pin.sym} 300 430 0 1 {name=l69 lab=CM}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 lab=VSS}
T {senses the output common mode} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RCMN L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 600 430 0 1 {name=l72 lab=CM}
C {devices/lab_pin.sym} 580 400 0 0 {name=l73 lab=VSS}
T {senses the output common mode} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MNCT W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l74 lab=CT}
C {devices/lab_pin.sym} 880 400 0 0 {name=l75 lab=NBIAS}
C {devices/lab_pin.sym} 920 430 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l77 lab=VSS}
T {10 uA feedback tail} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MNC1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l79 lab=CM}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l80 lab=CS1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l81 lab=VSS}
T {common-mode sense} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MNC2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l82 lab=PC}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l84 lab=CS2}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l85 lab=VSS}
T {common-mode reference} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 400 0 0 {name=RC1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l86 lab=CS1}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l87 lab=CT}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l88 lab=VSS}
T {lowers the loop gain} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 400 0 0 {name=RC2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l89 lab=CS2}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l90 lab=CT}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l91 lab=VSS}
T {lowers the loop gain} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RPC L=39.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 0 630 0 1 {name=l93 lab=PCS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 lab=VSS}
T {degeneration for low noise} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MPC W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l95 lab=PCS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l96 lab=PC}
C {devices/lab_pin.sym} 320 630 0 1 {name=l97 lab=PC}
C {devices/lab_pin.sym} 320 600 0 1 {name=l98 lab=VDD}
T {feedback mirror input} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=RPIP L=5.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 600 630 0 1 {name=l100 lab=PIP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l101 lab=VSS}
T {degeneration for low noise} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MPIP W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l102 lab=PIP}
C {devices/lab_pin.sym} 880 600 0 0 {name=l103 lab=PC}
C {devices/lab_pin.sym} 920 630 0 1 {name=l104 lab=OUTP}
C {devices/lab_pin.sym} 920 600 0 1 {name=l105 lab=VDD}
T {adds common-mode current} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=RPIN L=5.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l107 lab=PIN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l108 lab=VSS}
T {degeneration for low noise} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MPIN W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l109 lab=PIN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l110 lab=PC}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l111 lab=OUTN}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l112 lab=VDD}
T {adds common-mode current} 1540 640 0 0 0.2 0.2 {}
