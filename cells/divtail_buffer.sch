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
C {devices/opin.sym} 0 -120 0 0 {name=p4 lab=IOUTP}
C {devices/opin.sym} 0 -100 0 0 {name=p5 lab=IOUTN}
C {devices/ipin.sym} 0 -80 0 0 {name=p6 lab=IB_BUF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l2 lab=IB_BUF}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=IB_BUF}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {bias diode, low-Vt for pin compliance} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MT W=206 L=1 nf=1 mult=1 ad=59.74 as=59.74 pd=412.58 ps=412.58 nrd=0.001408 nrs=0.001408 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l7 lab=IB_BUF}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VDD}
T {tail, about 50 x bias} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MR W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 lab=NB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 lab=IB_BUF}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=VDD}
T {copy for the follower bias} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=VSS}
T {follower bias diode} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MFP W=400 L=0.5 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 230 0 1 {name=l18 lab=GP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=GP}
T {low-Vt follower, isolated p-well tied to source} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MFN W=400 L=0.5 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l22 lab=GN}
C {devices/lab_pin.sym} 980 200 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=GN}
T {low-Vt follower, isolated p-well tied to source} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSP W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l25 lab=GP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 lab=VSS}
T {follower current} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MSN W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l29 lab=GN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l31 lab=NB}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 lab=VSS}
T {follower current} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MP1 W=1000 L=0.5 nf=1 mult=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l33 lab=SP}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l34 lab=DP}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l35 lab=GP}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l36 lab=SP}
T {low-Vt, own well, wide for low 2/gm} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MN1 W=1000 L=0.5 nf=1 mult=1 ad=290 as=290 pd=2000.58 ps=2000.58 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l37 lab=SN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l38 lab=DN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l39 lab=GN}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l40 lab=SN}
T {low-Vt, own well, wide for low 2/gm} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MCP W=900 L=0.5 nf=1 mult=1 ad=261 as=261 pd=1800.58 ps=1800.58 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l42 lab=IOUTN}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l43 lab=CG}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l44 lab=DP}
T {cascode for Rout, gate on CG} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MCN W=900 L=0.5 nf=1 mult=1 ad=261 as=261 pd=1800.58 ps=1800.58 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l46 lab=IOUTP}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l47 lab=CG}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l48 lab=DN}
T {cascode for Rout, gate on CG} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 200 0 0 {name=RP1 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l50 lab=SP}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l51 lab=VSS}
T {degeneration sets Gm} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 200 0 0 {name=RN1 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l52 lab=TAIL}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l53 lab=SN}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l54 lab=VSS}
T {degeneration sets Gm} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 200 0 0 {name=RP2 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l56 lab=SP}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 200 0 0 {name=RN2 L=22 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l59 lab=SN}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 200 0 0 {name=MRC W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l62 lab=CG}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l63 lab=IB_BUF}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l64 lab=VDD}
T {copy of the bias for the cascode gate} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 200 0 0 {name=RCG L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 170 0 1 {name=l65 lab=CG}
C {devices/lab_pin.sym} 3400 230 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l67 lab=VSS}
T {0.13 to 0.19 V, lifts the cascode sources above the pins} 3440 240 0 0 0.2 0.2 {}
