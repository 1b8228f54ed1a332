v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -660 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -580 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 3840 -1040 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 3840 -960 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -1060 0 1 {name=p7 lab=IB_GAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -1140 0 1 {name=MPB W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA input diode} 208 -1112 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -1140 0 0 {name=MPS W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA reference stack} 492 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -1140 0 0 {name=MPN W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA to the NMOS diode} 792 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -480 0 0 {name=RCS L=151.02 model=res_high_po_1p41 spiceprefix=X mult=1}
T {cascode gate above the reference} 495 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 0 {name=MNCM W=2 L=3.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {near zero-TC current density} 492 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -240 0 0 {name=MNB W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS bias diode} 792 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -1280 0 0 {name=RPIN L=5.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 1155 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -1140 0 0 {name=MPIN W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {adds common-mode current} 1152 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -1210 0 0 {name=RLN L=96.68 model=res_high_po_1p41 spiceprefix=X mult=1}
T {load, ratio to RDEG sets gain} 1415 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -860 0 0 {name=MNCP W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {INP side drives OUTN for +5} 1412 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -660 0 0 {name=MNIP W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small gate at N4} 1412 -632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -240 0 0 {name=MNTP W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {80 uA tail, low Vdsat} 1412 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -480 3 0 {name=RDEG L=19.62 model=res_high_po_1p41 spiceprefix=X mult=1}
T {sets the gain with the loads} 1680 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 -1280 0 0 {name=RPIP L=5.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 1675 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -1140 0 0 {name=MPIP W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {adds common-mode current} 1672 -1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -1210 0 0 {name=RLP L=96.68 model=res_high_po_1p41 spiceprefix=X mult=1}
T {load, ratio to RDEG sets gain} 1935 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -860 0 0 {name=MNCN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode keeps Miller off N4} 1932 -832 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -660 0 0 {name=MNIN W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches the INP device} 1932 -632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -240 0 0 {name=MNTN W=80 L=2 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {80 uA tail, low Vdsat} 1932 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -200 0 0 {name=CLN model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
T {sets tau_g with the load} 2175 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -200 0 0 {name=CLP model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
T {sets tau_g with the load} 2435 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2680 -860 0 0 {name=RCMN L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {senses the output common mode} 2695 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2940 -860 0 0 {name=RCMP L=149.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {senses the output common mode} 2955 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 -760 0 0 {name=MNC1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {common-mode sense} 3212 -732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3580 -760 0 1 {name=MNC2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {common-mode reference} 3548 -732 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 -620 0 0 {name=RC1 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {lowers the loop gain} 3215 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 -620 0 0 {name=RC2 L=1.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {lowers the loop gain} 3575 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -240 0 0 {name=MNCT W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {10 uA feedback tail} 3392 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3560 -1280 0 0 {name=RPC L=39.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration for low noise} 3575 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3540 -1140 0 0 {name=MPC W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {feedback mirror input} 3572 -1112 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -1140 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -1140 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3640 -1140 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -660 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -860 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 -760 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -760 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -1280 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -1280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3500 -1280 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -1210 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -1210 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -860 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -860 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 -620 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3500 -620 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -420 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 480 -900 0 0 {name=l21 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l22 sig_type=std_logic lab=VCM}
C {devices/lab_wire.sym} 1000 -350 0 0 {name=l23 sig_type=std_logic lab=NBIAS}
C {devices/lab_wire.sym} 1140 -1200 0 0 {name=l24 sig_type=std_logic lab=PIN}
C {devices/lab_wire.sym} 1400 -720 0 0 {name=l25 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 1400 -410 0 0 {name=l26 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 1660 -1200 0 0 {name=l27 sig_type=std_logic lab=PIP}
C {devices/lab_wire.sym} 1920 -720 0 0 {name=l28 sig_type=std_logic lab=DN}
C {devices/lab_wire.sym} 1920 -410 0 0 {name=l29 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1040 -1140 0 0 {name=l30 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1560 -1140 0 0 {name=l31 sig_type=std_logic lab=PC}
C {devices/lab_wire.sym} 2820 -760 0 0 {name=l32 sig_type=std_logic lab=CM}
C {devices/lab_wire.sym} 3200 -690 0 0 {name=l33 sig_type=std_logic lab=CS1}
C {devices/lab_wire.sym} 3560 -690 0 0 {name=l34 sig_type=std_logic lab=CS2}
C {devices/lab_wire.sym} 3380 -400 0 0 {name=l35 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 3280 -240 0 0 {name=l36 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 3660 -760 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {devices/lab_wire.sym} 3560 -1210 0 0 {name=l38 sig_type=std_logic lab=PCS}
C {devices/lab_pin.sym} 3420 -1140 0 0 {name=l39 sig_type=std_logic lab=PC}
N 0 -1400 220 -1400 {lab=VDD}
N 220 -1400 220 -1170 {lab=VDD}
N 220 -1400 480 -1400 {lab=VDD}
N 220 -1170 220 -1140 {lab=VDD}
N 480 -1400 480 -1170 {lab=VDD}
N 480 -1400 780 -1400 {lab=VDD}
N 480 -1170 480 -1140 {lab=VDD}
N 780 -1400 780 -1170 {lab=VDD}
N 780 -1400 1140 -1400 {lab=VDD}
N 780 -1170 780 -1140 {lab=VDD}
N 1140 -1400 1140 -1310 {lab=VDD}
N 1140 -1400 1400 -1400 {lab=VDD}
N 1140 -1140 1220 -1140 {lab=VDD}
N 1400 -1400 1400 -1240 {lab=VDD}
N 1400 -1400 1660 -1400 {lab=VDD}
N 1660 -1400 1660 -1310 {lab=VDD}
N 1660 -1400 1920 -1400 {lab=VDD}
N 1660 -1140 1740 -1140 {lab=VDD}
N 1920 -1400 1920 -1240 {lab=VDD}
N 1920 -1400 3200 -1400 {lab=VDD}
N 3200 -1400 3560 -1400 {lab=VDD}
N 3200 -790 3200 -1400 {lab=VDD}
N 3560 -1400 3560 -1310 {lab=VDD}
N 3560 -1140 3640 -1140 {lab=VDD}
N 0 0 480 0 {lab=VSS}
N 460 -480 420 -480 {lab=VSS}
N 480 -240 480 -210 {lab=VSS}
N 480 -210 480 0 {lab=VSS}
N 480 0 780 0 {lab=VSS}
N 780 -240 780 -210 {lab=VSS}
N 780 -210 780 0 {lab=VSS}
N 780 0 1400 0 {lab=VSS}
N 1120 -1280 1080 -1280 {lab=VSS}
N 1380 -1210 1340 -1210 {lab=VSS}
N 1400 -860 1480 -860 {lab=VSS}
N 1400 -660 1480 -660 {lab=VSS}
N 1400 -240 1400 -210 {lab=VSS}
N 1400 -210 1400 0 {lab=VSS}
N 1400 0 1920 0 {lab=VSS}
N 1640 -1280 1600 -1280 {lab=VSS}
N 1660 -460 1660 -420 {lab=VSS}
N 1900 -1210 1860 -1210 {lab=VSS}
N 1920 -860 2000 -860 {lab=VSS}
N 1920 -660 2000 -660 {lab=VSS}
N 1920 -240 1920 -210 {lab=VSS}
N 1920 -210 1920 0 {lab=VSS}
N 1920 0 2160 0 {lab=VSS}
N 2160 -170 2160 0 {lab=VSS}
N 2160 0 2420 0 {lab=VSS}
N 2420 -170 2420 0 {lab=VSS}
N 2420 0 3380 0 {lab=VSS}
N 2660 -860 2620 -860 {lab=VSS}
N 2920 -860 2880 -860 {lab=VSS}
N 3180 -620 3140 -620 {lab=VSS}
N 3200 -760 3280 -760 {lab=VSS}
N 3380 -240 3380 -210 {lab=VSS}
N 3380 -210 3380 0 {lab=VSS}
N 3540 -1280 3500 -1280 {lab=VSS}
N 3540 -620 3500 -620 {lab=VSS}
N 3560 -760 3480 -760 {lab=VSS}
N 0 -1060 220 -1060 {lab=IB_GAIN}
N 220 -1110 220 -1060 {lab=IB_GAIN}
N 220 -1060 300 -1060 {lab=IB_GAIN}
N 260 -1140 300 -1140 {lab=IB_GAIN}
N 300 -1140 300 -1060 {lab=IB_GAIN}
N 300 -1140 440 -1140 {lab=IB_GAIN}
N 300 -1060 700 -1060 {lab=IB_GAIN}
N 700 -1140 740 -1140 {lab=IB_GAIN}
N 700 -1060 700 -1140 {lab=IB_GAIN}
N 480 -1110 480 -900 {lab=VC}
N 480 -900 480 -770 {lab=VC}
N 480 -770 480 -510 {lab=VC}
N 480 -770 1340 -770 {lab=VC}
N 1340 -860 1360 -860 {lab=VC}
N 1340 -770 1340 -860 {lab=VC}
N 1340 -770 1860 -770 {lab=VC}
N 1860 -860 1880 -860 {lab=VC}
N 1860 -770 1860 -860 {lab=VC}
N 420 -310 420 -240 {lab=VCM}
N 420 -240 440 -240 {lab=VCM}
N 480 -450 480 -380 {lab=VCM}
N 480 -380 400 -380 {lab=VCM}
N 480 -380 480 -310 {lab=VCM}
N 480 -310 420 -310 {lab=VCM}
N 480 -310 480 -270 {lab=VCM}
N 3600 -760 3660 -760 {lab=VCM}
N 720 -310 720 -240 {lab=NBIAS}
N 720 -240 740 -240 {lab=NBIAS}
N 780 -1110 780 -350 {lab=NBIAS}
N 780 -350 780 -310 {lab=NBIAS}
N 780 -350 1000 -350 {lab=NBIAS}
N 780 -310 720 -310 {lab=NBIAS}
N 780 -310 780 -270 {lab=NBIAS}
N 1000 -350 1340 -350 {lab=NBIAS}
N 1340 -350 1340 -240 {lab=NBIAS}
N 1340 -350 1860 -350 {lab=NBIAS}
N 1340 -240 1360 -240 {lab=NBIAS}
N 1860 -350 1860 -240 {lab=NBIAS}
N 1860 -240 1880 -240 {lab=NBIAS}
N 3340 -240 3280 -240 {lab=NBIAS}
N 0 -660 1360 -660 {lab=INP}
N 0 -580 1840 -580 {lab=INN}
N 1840 -660 1880 -660 {lab=INN}
N 1840 -580 1840 -660 {lab=INN}
N 1140 -1250 1140 -1200 {lab=PIN}
N 1140 -1200 1140 -1170 {lab=PIN}
N 1140 -1110 1140 -1000 {lab=OUTN}
N 1140 -1000 1400 -1000 {lab=OUTN}
N 1400 -1180 1400 -1000 {lab=OUTN}
N 1400 -1000 1400 -960 {lab=OUTN}
N 1400 -960 1400 -890 {lab=OUTN}
N 1400 -960 2160 -960 {lab=OUTN}
N 2160 -960 2160 -230 {lab=OUTN}
N 2160 -960 2680 -960 {lab=OUTN}
N 2680 -960 2680 -890 {lab=OUTN}
N 2680 -960 3840 -960 {lab=OUTN}
N 1400 -830 1400 -720 {lab=DP}
N 1400 -720 1400 -690 {lab=DP}
N 1400 -630 1400 -480 {lab=SP}
N 1400 -480 1400 -410 {lab=SP}
N 1400 -480 1630 -480 {lab=SP}
N 1400 -410 1400 -270 {lab=SP}
N 1660 -1250 1660 -1200 {lab=PIP}
N 1660 -1200 1660 -1170 {lab=PIP}
N 1660 -1110 1660 -1000 {lab=OUTP}
N 1660 -1000 1920 -1000 {lab=OUTP}
N 1920 -1180 1920 -1040 {lab=OUTP}
N 1920 -1040 1920 -1000 {lab=OUTP}
N 1920 -1040 2420 -1040 {lab=OUTP}
N 1920 -1000 1920 -890 {lab=OUTP}
N 2420 -1040 2420 -230 {lab=OUTP}
N 2420 -1040 2940 -1040 {lab=OUTP}
N 2940 -1040 2940 -890 {lab=OUTP}
N 2940 -1040 3840 -1040 {lab=OUTP}
N 1920 -830 1920 -720 {lab=DN}
N 1920 -720 1920 -690 {lab=DN}
N 1690 -480 1920 -480 {lab=SN}
N 1920 -630 1920 -480 {lab=SN}
N 1920 -480 1920 -410 {lab=SN}
N 1920 -410 1920 -270 {lab=SN}
N 1100 -1140 1040 -1140 {lab=PC}
N 1620 -1140 1560 -1140 {lab=PC}
N 3480 -1140 3420 -1140 {lab=PC}
N 3480 -1140 3480 -1080 {lab=PC}
N 3480 -1080 3560 -1080 {lab=PC}
N 3520 -1140 3480 -1140 {lab=PC}
N 3560 -1110 3560 -1080 {lab=PC}
N 3560 -1080 3560 -790 {lab=PC}
N 2680 -830 2680 -760 {lab=CM}
N 2680 -760 2820 -760 {lab=CM}
N 2820 -760 2940 -760 {lab=CM}
N 2940 -830 2940 -760 {lab=CM}
N 2940 -760 3160 -760 {lab=CM}
N 3200 -730 3200 -690 {lab=CS1}
N 3200 -690 3200 -650 {lab=CS1}
N 3560 -730 3560 -690 {lab=CS2}
N 3560 -690 3560 -650 {lab=CS2}
N 3200 -590 3200 -520 {lab=CT}
N 3200 -520 3380 -520 {lab=CT}
N 3380 -520 3380 -400 {lab=CT}
N 3380 -520 3560 -520 {lab=CT}
N 3380 -400 3380 -270 {lab=CT}
N 3560 -520 3560 -590 {lab=CT}
N 3560 -1250 3560 -1210 {lab=PCS}
N 3560 -1210 3560 -1170 {lab=PCS}
T {divtail_gain} 0 -1600 0 0 0.8 0.8 {}
T {Cascoded, degenerated NMOS pair with a gain of 5 from INP and INN to OUTP and OUTN} 0 -1510 0 0 0.4 0.4 {}
