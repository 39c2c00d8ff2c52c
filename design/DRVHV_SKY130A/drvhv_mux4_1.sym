v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -130 40 -130 {}
L 4 -40 130 40 130 {}
L 4 -40 -130 -40 130 {}
L 4 40 -130 40 130 {}
L 4 -20 -150 -20 -130 {}
L 4 20 -150 20 -130 {}
L 4 -20 130 -20 150 {}
L 4 20 130 20 150 {}
L 4 -60 -100 -40 -100 {}
T {A0} -36 -106 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
T {A1} -36 -66 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {A2} -36 -26 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {A3} -36 14 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {S0} -36 54 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
T {S1} -36 94 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {X} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -102.5 -57.5 -97.5 {name=A0 dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=A1 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=A3 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=S0 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=S1 dir=in}
B 5 -22.5 -152.5 -17.5 -147.5 {name=VPWR dir=inout}
B 5 -22.5 147.5 -17.5 152.5 {name=VGND dir=inout}
B 5 17.5 -152.5 22.5 -147.5 {name=VPB dir=inout}
B 5 17.5 147.5 22.5 152.5 {name=VNB dir=inout}
T {@symname} -38 -124 0 0 0.15 0.15 {}
T {@name} 42 -140 0 0 0.15 0.15 {}
