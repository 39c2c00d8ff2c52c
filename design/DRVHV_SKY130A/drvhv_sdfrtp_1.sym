v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -110 40 -110 {}
L 4 -40 110 40 110 {}
L 4 -40 -110 -40 110 {}
L 4 40 -110 40 110 {}
L 4 -20 -130 -20 -110 {}
L 4 20 -130 20 -110 {}
L 4 -20 110 -20 130 {}
L 4 20 110 20 130 {}
L 4 -60 -80 -40 -80 {}
T {CLK} -36 -86 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
T {D} -36 -46 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {RESET_B} -36 -6 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {SCD} -36 34 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
T {SCE} -36 74 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {Q} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
B 5 -62.5 -82.5 -57.5 -77.5 {name=CLK dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=RESET_B dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=SCD dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=SCE dir=in}
B 5 -22.5 -132.5 -17.5 -127.5 {name=VPWR dir=inout}
B 5 -22.5 127.5 -17.5 132.5 {name=VGND dir=inout}
B 5 17.5 -132.5 22.5 -127.5 {name=VPB dir=inout}
B 5 17.5 127.5 22.5 132.5 {name=VNB dir=inout}
T {@symname} -38 -104 0 0 0.15 0.15 {}
T {@name} 42 -120 0 0 0.15 0.15 {}
