v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drvhv_mux4_1 -- static CMOS, sky130_fd_pr g5v0d10v5, L=0.5; bodies on VPB/VNB (tied by drvhv_tap)} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=A2}
C {ipin.sym} -200 120 0 0 {name=p4 lab=A3}
C {ipin.sym} -200 160 0 0 {name=p5 lab=S0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=S1}
C {opin.sym} 7480 0 0 0 {name=p7 lab=X}
C {iopin.sym} -200 -200 0 0 {name=p8 lab=VPWR}
C {iopin.sym} -200 280 0 0 {name=p9 lab=VGND}
C {iopin.sym} -200 -160 0 0 {name=p10 lab=VPB}
C {iopin.sym} -200 240 0 0 {name=p11 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=s0b}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VNB}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -60 0 0 {name=MP1 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 0 {name=l5 lab=S0}
C {lab_pin.sym} 280 -90 0 0 {name=l6 lab=VPWR}
C {lab_pin.sym} 280 -60 0 0 {name=l7 lab=VPB}
C {lab_pin.sym} 280 -30 0 0 {name=l8 lab=s0b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 60 0 0 {name=MN2 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 60 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=s1b}
C {lab_pin.sym} 540 60 0 0 {name=l11 lab=VNB}
C {lab_pin.sym} 540 90 0 0 {name=l12 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -60 0 0 {name=MP2 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -60 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 800 -90 0 0 {name=l14 lab=VPWR}
C {lab_pin.sym} 800 -60 0 0 {name=l15 lab=VPB}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=s1b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 60 0 0 {name=MNa1 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 60 0 0 {name=l17 lab=A1}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=a_n1}
C {lab_pin.sym} 1060 60 0 0 {name=l19 lab=VNB}
C {lab_pin.sym} 1060 90 0 0 {name=l20 lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=MNa2 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 60 0 0 {name=l21 lab=S0}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=m0}
C {lab_pin.sym} 1320 60 0 0 {name=l23 lab=VNB}
C {lab_pin.sym} 1320 90 0 0 {name=l24 lab=a_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 60 0 0 {name=MNa3 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l25 lab=s0b}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=m0}
C {lab_pin.sym} 1580 60 0 0 {name=l27 lab=VNB}
C {lab_pin.sym} 1580 90 0 0 {name=l28 lab=a_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 60 0 0 {name=MNa4 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 60 0 0 {name=l29 lab=A0}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=a_n2}
C {lab_pin.sym} 1840 60 0 0 {name=l31 lab=VNB}
C {lab_pin.sym} 1840 90 0 0 {name=l32 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -60 0 0 {name=MPa1 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -60 0 0 {name=l33 lab=A1}
C {lab_pin.sym} 2100 -90 0 0 {name=l34 lab=VPWR}
C {lab_pin.sym} 2100 -60 0 0 {name=l35 lab=VPB}
C {lab_pin.sym} 2100 -30 0 0 {name=l36 lab=a_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 -60 0 0 {name=MPa2 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -60 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 2360 -90 0 0 {name=l38 lab=VPWR}
C {lab_pin.sym} 2360 -60 0 0 {name=l39 lab=VPB}
C {lab_pin.sym} 2360 -30 0 0 {name=l40 lab=a_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -60 0 0 {name=MPa3 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -60 0 0 {name=l41 lab=s0b}
C {lab_pin.sym} 2620 -90 0 0 {name=l42 lab=a_p1}
C {lab_pin.sym} 2620 -60 0 0 {name=l43 lab=VPB}
C {lab_pin.sym} 2620 -30 0 0 {name=l44 lab=m0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -60 0 0 {name=MPa4 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2840 -60 0 0 {name=l45 lab=A0}
C {lab_pin.sym} 2880 -90 0 0 {name=l46 lab=a_p1}
C {lab_pin.sym} 2880 -60 0 0 {name=l47 lab=VPB}
C {lab_pin.sym} 2880 -30 0 0 {name=l48 lab=m0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 60 0 0 {name=MNb1 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 60 0 0 {name=l49 lab=A3}
C {lab_pin.sym} 3140 30 0 0 {name=l50 lab=b_n1}
C {lab_pin.sym} 3140 60 0 0 {name=l51 lab=VNB}
C {lab_pin.sym} 3140 90 0 0 {name=l52 lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 60 0 0 {name=MNb2 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3360 60 0 0 {name=l53 lab=S0}
C {lab_pin.sym} 3400 30 0 0 {name=l54 lab=m1}
C {lab_pin.sym} 3400 60 0 0 {name=l55 lab=VNB}
C {lab_pin.sym} 3400 90 0 0 {name=l56 lab=b_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 60 0 0 {name=MNb3 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 60 0 0 {name=l57 lab=s0b}
C {lab_pin.sym} 3660 30 0 0 {name=l58 lab=m1}
C {lab_pin.sym} 3660 60 0 0 {name=l59 lab=VNB}
C {lab_pin.sym} 3660 90 0 0 {name=l60 lab=b_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 60 0 0 {name=MNb4 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 60 0 0 {name=l61 lab=A2}
C {lab_pin.sym} 3920 30 0 0 {name=l62 lab=b_n2}
C {lab_pin.sym} 3920 60 0 0 {name=l63 lab=VNB}
C {lab_pin.sym} 3920 90 0 0 {name=l64 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4160 -60 0 0 {name=MPb1 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4140 -60 0 0 {name=l65 lab=A3}
C {lab_pin.sym} 4180 -90 0 0 {name=l66 lab=VPWR}
C {lab_pin.sym} 4180 -60 0 0 {name=l67 lab=VPB}
C {lab_pin.sym} 4180 -30 0 0 {name=l68 lab=b_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 -60 0 0 {name=MPb2 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4400 -60 0 0 {name=l69 lab=S0}
C {lab_pin.sym} 4440 -90 0 0 {name=l70 lab=VPWR}
C {lab_pin.sym} 4440 -60 0 0 {name=l71 lab=VPB}
C {lab_pin.sym} 4440 -30 0 0 {name=l72 lab=b_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 -60 0 0 {name=MPb3 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4660 -60 0 0 {name=l73 lab=s0b}
C {lab_pin.sym} 4700 -90 0 0 {name=l74 lab=b_p1}
C {lab_pin.sym} 4700 -60 0 0 {name=l75 lab=VPB}
C {lab_pin.sym} 4700 -30 0 0 {name=l76 lab=m1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4940 -60 0 0 {name=MPb4 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4920 -60 0 0 {name=l77 lab=A2}
C {lab_pin.sym} 4960 -90 0 0 {name=l78 lab=b_p1}
C {lab_pin.sym} 4960 -60 0 0 {name=l79 lab=VPB}
C {lab_pin.sym} 4960 -30 0 0 {name=l80 lab=m1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 60 0 0 {name=MNc1 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5180 60 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 5220 30 0 0 {name=l82 lab=c_n1}
C {lab_pin.sym} 5220 60 0 0 {name=l83 lab=VNB}
C {lab_pin.sym} 5220 90 0 0 {name=l84 lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5460 60 0 0 {name=MNc2 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5440 60 0 0 {name=l85 lab=S1}
C {lab_pin.sym} 5480 30 0 0 {name=l86 lab=X}
C {lab_pin.sym} 5480 60 0 0 {name=l87 lab=VNB}
C {lab_pin.sym} 5480 90 0 0 {name=l88 lab=c_n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5720 60 0 0 {name=MNc3 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5700 60 0 0 {name=l89 lab=s1b}
C {lab_pin.sym} 5740 30 0 0 {name=l90 lab=X}
C {lab_pin.sym} 5740 60 0 0 {name=l91 lab=VNB}
C {lab_pin.sym} 5740 90 0 0 {name=l92 lab=c_n2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5980 60 0 0 {name=MNc4 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5960 60 0 0 {name=l93 lab=m0}
C {lab_pin.sym} 6000 30 0 0 {name=l94 lab=c_n2}
C {lab_pin.sym} 6000 60 0 0 {name=l95 lab=VNB}
C {lab_pin.sym} 6000 90 0 0 {name=l96 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6240 -60 0 0 {name=MPc1 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 -60 0 0 {name=l97 lab=m1}
C {lab_pin.sym} 6260 -90 0 0 {name=l98 lab=VPWR}
C {lab_pin.sym} 6260 -60 0 0 {name=l99 lab=VPB}
C {lab_pin.sym} 6260 -30 0 0 {name=l100 lab=c_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6500 -60 0 0 {name=MPc2 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6480 -60 0 0 {name=l101 lab=S1}
C {lab_pin.sym} 6520 -90 0 0 {name=l102 lab=VPWR}
C {lab_pin.sym} 6520 -60 0 0 {name=l103 lab=VPB}
C {lab_pin.sym} 6520 -30 0 0 {name=l104 lab=c_p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6760 -60 0 0 {name=MPc3 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 -60 0 0 {name=l105 lab=s1b}
C {lab_pin.sym} 6780 -90 0 0 {name=l106 lab=c_p1}
C {lab_pin.sym} 6780 -60 0 0 {name=l107 lab=VPB}
C {lab_pin.sym} 6780 -30 0 0 {name=l108 lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7020 -60 0 0 {name=MPc4 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7000 -60 0 0 {name=l109 lab=m0}
C {lab_pin.sym} 7040 -90 0 0 {name=l110 lab=c_p1}
C {lab_pin.sym} 7040 -60 0 0 {name=l111 lab=VPB}
C {lab_pin.sym} 7040 -30 0 0 {name=l112 lab=X}
