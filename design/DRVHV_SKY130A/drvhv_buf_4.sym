v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VPWR dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=VGND dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=VPB dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=VNB dir=inout}
T {A} -36 -6 0 0 0.15 0.15 {}
T {X} 26 -6 0 0 0.15 0.15 {}
T {@symname} -38 -24 0 0 0.15 0.15 {}
T {@name} 42 -40 0 0 0.15 0.15 {}
