v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drvhv_sdfrtp_1 -- static CMOS, sky130_fd_pr g5v0d10v5, L=0.5; bodies on VPB/VNB (tied by drvhv_tap)} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=D}
C {ipin.sym} -200 80 0 0 {name=p3 lab=RESET_B}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SCD}
C {ipin.sym} -200 160 0 0 {name=p5 lab=SCE}
C {opin.sym} 9560 0 0 0 {name=p6 lab=Q}
C {iopin.sym} -200 -200 0 0 {name=p7 lab=VPWR}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VGND}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=VPB}
C {iopin.sym} -200 200 0 0 {name=p10 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=SCE}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sceb}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VNB}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -60 0 0 {name=MP1 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 0 {name=l5 lab=SCE}
C {lab_pin.sym} 280 -90 0 0 {name=l6 lab=VPWR}
C {lab_pin.sym} 280 -60 0 0 {name=l7 lab=VPB}
C {lab_pin.sym} 280 -30 0 0 {name=l8 lab=sceb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 60 0 0 {name=MN2 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 60 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 540 60 0 0 {name=l11 lab=VNB}
C {lab_pin.sym} 540 90 0 0 {name=l12 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -60 0 0 {name=MP2 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -60 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 800 -90 0 0 {name=l14 lab=VPWR}
C {lab_pin.sym} 800 -60 0 0 {name=l15 lab=VPB}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=ckb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 60 0 0 {name=MN3 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 60 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1060 60 0 0 {name=l19 lab=VNB}
C {lab_pin.sym} 1060 90 0 0 {name=l20 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -60 0 0 {name=MP3 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 1320 -90 0 0 {name=l22 lab=VPWR}
C {lab_pin.sym} 1320 -60 0 0 {name=l23 lab=VPB}
C {lab_pin.sym} 1320 -30 0 0 {name=l24 lab=ck}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 60 0 0 {name=MN4 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l25 lab=SCD}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 1580 60 0 0 {name=l27 lab=VNB}
C {lab_pin.sym} 1580 90 0 0 {name=l28 lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 60 0 0 {name=MN5 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 60 0 0 {name=l29 lab=SCE}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=dm}
C {lab_pin.sym} 1840 60 0 0 {name=l31 lab=VNB}
C {lab_pin.sym} 1840 90 0 0 {name=l32 lab=x1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 60 0 0 {name=MN6 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 60 0 0 {name=l33 lab=sceb}
C {lab_pin.sym} 2100 30 0 0 {name=l34 lab=dm}
C {lab_pin.sym} 2100 60 0 0 {name=l35 lab=VNB}
C {lab_pin.sym} 2100 90 0 0 {name=l36 lab=x2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 60 0 0 {name=MN7 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 60 0 0 {name=l37 lab=D}
C {lab_pin.sym} 2360 30 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 2360 60 0 0 {name=l39 lab=VNB}
C {lab_pin.sym} 2360 90 0 0 {name=l40 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -60 0 0 {name=MP4 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -60 0 0 {name=l41 lab=SCD}
C {lab_pin.sym} 2620 -90 0 0 {name=l42 lab=VPWR}
C {lab_pin.sym} 2620 -60 0 0 {name=l43 lab=VPB}
C {lab_pin.sym} 2620 -30 0 0 {name=l44 lab=xp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -60 0 0 {name=MP5 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2840 -60 0 0 {name=l45 lab=SCE}
C {lab_pin.sym} 2880 -90 0 0 {name=l46 lab=VPWR}
C {lab_pin.sym} 2880 -60 0 0 {name=l47 lab=VPB}
C {lab_pin.sym} 2880 -30 0 0 {name=l48 lab=xp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 -60 0 0 {name=MP6 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 -60 0 0 {name=l49 lab=sceb}
C {lab_pin.sym} 3140 -90 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 3140 -60 0 0 {name=l51 lab=VPB}
C {lab_pin.sym} 3140 -30 0 0 {name=l52 lab=dm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -60 0 0 {name=MP7 L=0.5 W=0.69 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3360 -60 0 0 {name=l53 lab=D}
C {lab_pin.sym} 3400 -90 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 3400 -60 0 0 {name=l55 lab=VPB}
C {lab_pin.sym} 3400 -30 0 0 {name=l56 lab=dm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 60 0 0 {name=MN8 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 60 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 3660 30 0 0 {name=l58 lab=m1}
C {lab_pin.sym} 3660 60 0 0 {name=l59 lab=VNB}
C {lab_pin.sym} 3660 90 0 0 {name=l60 lab=dm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -60 0 0 {name=MP8 L=0.5 W=1.05 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3880 -60 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 3920 -90 0 0 {name=l62 lab=dm}
C {lab_pin.sym} 3920 -60 0 0 {name=l63 lab=VPB}
C {lab_pin.sym} 3920 -30 0 0 {name=l64 lab=m1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4160 60 0 0 {name=MN9 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4140 60 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 4180 30 0 0 {name=l66 lab=f1_a}
C {lab_pin.sym} 4180 60 0 0 {name=l67 lab=VNB}
C {lab_pin.sym} 4180 90 0 0 {name=l68 lab=m1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4420 60 0 0 {name=MN10 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4400 60 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 4440 30 0 0 {name=l70 lab=f1_b}
C {lab_pin.sym} 4440 60 0 0 {name=l71 lab=VNB}
C {lab_pin.sym} 4440 90 0 0 {name=l72 lab=f1_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4680 60 0 0 {name=MN11 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4660 60 0 0 {name=l73 lab=RESET_B}
C {lab_pin.sym} 4700 30 0 0 {name=l74 lab=VGND}
C {lab_pin.sym} 4700 60 0 0 {name=l75 lab=VNB}
C {lab_pin.sym} 4700 90 0 0 {name=l76 lab=f1_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4940 -60 0 0 {name=MP9 L=0.5 W=1.05 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4920 -60 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 4960 -90 0 0 {name=l78 lab=m1}
C {lab_pin.sym} 4960 -60 0 0 {name=l79 lab=VPB}
C {lab_pin.sym} 4960 -30 0 0 {name=l80 lab=f1_p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -60 0 0 {name=MP10 L=0.5 W=1.05 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5180 -60 0 0 {name=l81 lab=m2}
C {lab_pin.sym} 5220 -90 0 0 {name=l82 lab=f1_p}
C {lab_pin.sym} 5220 -60 0 0 {name=l83 lab=VPB}
C {lab_pin.sym} 5220 -30 0 0 {name=l84 lab=VPWR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5460 -60 0 0 {name=MP11 L=0.5 W=1.05 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5440 -60 0 0 {name=l85 lab=RESET_B}
C {lab_pin.sym} 5480 -90 0 0 {name=l86 lab=VPWR}
C {lab_pin.sym} 5480 -60 0 0 {name=l87 lab=VPB}
C {lab_pin.sym} 5480 -30 0 0 {name=l88 lab=f1_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5720 60 0 0 {name=MN12 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5700 60 0 0 {name=l89 lab=m1}
C {lab_pin.sym} 5740 30 0 0 {name=l90 lab=m2}
C {lab_pin.sym} 5740 60 0 0 {name=l91 lab=VNB}
C {lab_pin.sym} 5740 90 0 0 {name=l92 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5980 -60 0 0 {name=MP12 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5960 -60 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 6000 -90 0 0 {name=l94 lab=VPWR}
C {lab_pin.sym} 6000 -60 0 0 {name=l95 lab=VPB}
C {lab_pin.sym} 6000 -30 0 0 {name=l96 lab=m2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6240 60 0 0 {name=MN13 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 60 0 0 {name=l97 lab=ck}
C {lab_pin.sym} 6260 30 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 6260 60 0 0 {name=l99 lab=VNB}
C {lab_pin.sym} 6260 90 0 0 {name=l100 lab=m2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6500 -60 0 0 {name=MP13 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6480 -60 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 6520 -90 0 0 {name=l102 lab=m2}
C {lab_pin.sym} 6520 -60 0 0 {name=l103 lab=VPB}
C {lab_pin.sym} 6520 -30 0 0 {name=l104 lab=s1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6760 60 0 0 {name=MN14 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6740 60 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 6780 30 0 0 {name=l106 lab=s1}
C {lab_pin.sym} 6780 60 0 0 {name=l107 lab=VNB}
C {lab_pin.sym} 6780 90 0 0 {name=l108 lab=f2_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7020 60 0 0 {name=MN15 L=0.5 W=0.69 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7000 60 0 0 {name=l109 lab=s2}
C {lab_pin.sym} 7040 30 0 0 {name=l110 lab=f2_n}
C {lab_pin.sym} 7040 60 0 0 {name=l111 lab=VNB}
C {lab_pin.sym} 7040 90 0 0 {name=l112 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7280 -60 0 0 {name=MP14 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7260 -60 0 0 {name=l113 lab=ck}
C {lab_pin.sym} 7300 -90 0 0 {name=l114 lab=f2_p}
C {lab_pin.sym} 7300 -60 0 0 {name=l115 lab=VPB}
C {lab_pin.sym} 7300 -30 0 0 {name=l116 lab=s1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7540 -60 0 0 {name=MP15 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7520 -60 0 0 {name=l117 lab=s2}
C {lab_pin.sym} 7560 -90 0 0 {name=l118 lab=VPWR}
C {lab_pin.sym} 7560 -60 0 0 {name=l119 lab=VPB}
C {lab_pin.sym} 7560 -30 0 0 {name=l120 lab=f2_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 60 0 0 {name=MN16 L=0.5 W=1.05 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7780 60 0 0 {name=l121 lab=RESET_B}
C {lab_pin.sym} 7820 30 0 0 {name=l122 lab=n2_a}
C {lab_pin.sym} 7820 60 0 0 {name=l123 lab=VNB}
C {lab_pin.sym} 7820 90 0 0 {name=l124 lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8060 60 0 0 {name=MN17 L=0.5 W=1.05 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8040 60 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 8080 30 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 8080 60 0 0 {name=l127 lab=VNB}
C {lab_pin.sym} 8080 90 0 0 {name=l128 lab=n2_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8320 -60 0 0 {name=MP16 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8300 -60 0 0 {name=l129 lab=RESET_B}
C {lab_pin.sym} 8340 -90 0 0 {name=l130 lab=VPWR}
C {lab_pin.sym} 8340 -60 0 0 {name=l131 lab=VPB}
C {lab_pin.sym} 8340 -30 0 0 {name=l132 lab=s2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8580 -60 0 0 {name=MP17 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8560 -60 0 0 {name=l133 lab=s1}
C {lab_pin.sym} 8600 -90 0 0 {name=l134 lab=VPWR}
C {lab_pin.sym} 8600 -60 0 0 {name=l135 lab=VPB}
C {lab_pin.sym} 8600 -30 0 0 {name=l136 lab=s2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8840 60 0 0 {name=MN18 L=0.5 W=1.05 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8820 60 0 0 {name=l137 lab=s2}
C {lab_pin.sym} 8860 30 0 0 {name=l138 lab=Q}
C {lab_pin.sym} 8860 60 0 0 {name=l139 lab=VNB}
C {lab_pin.sym} 8860 90 0 0 {name=l140 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9100 -60 0 0 {name=MP18 L=0.5 W=1.77 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 9080 -60 0 0 {name=l141 lab=s2}
C {lab_pin.sym} 9120 -90 0 0 {name=l142 lab=VPWR}
C {lab_pin.sym} 9120 -60 0 0 {name=l143 lab=VPB}
C {lab_pin.sym} 9120 -30 0 0 {name=l144 lab=Q}
