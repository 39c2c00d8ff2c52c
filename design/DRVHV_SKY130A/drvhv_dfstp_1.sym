v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 -40 70 40 70 {}
L 4 -40 -70 -40 70 {}
L 4 40 -70 40 70 {}
L 4 -20 -90 -20 -70 {}
L 4 20 -90 20 -70 {}
L 4 -20 70 -20 90 {}
L 4 20 70 20 90 {}
L 4 -60 -40 -40 -40 {}
T {CLK} -36 -46 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {D} -36 -6 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {SET_B} -36 34 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {Q} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
B 5 -62.5 -42.5 -57.5 -37.5 {name=CLK dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=SET_B dir=in}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPWR dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=VGND dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VPB dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VNB dir=inout}
T {@symname} -38 -64 0 0 0.15 0.15 {}
T {@name} 42 -80 0 0 0.15 0.15 {}
