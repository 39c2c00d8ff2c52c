v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 10 40 10 {}
L 4 -40 -10 -40 10 {}
L 4 40 -10 40 10 {}
L 4 -20 -30 -20 -10 {}
L 4 20 -30 20 -10 {}
L 4 -20 10 -20 30 {}
L 4 20 10 20 30 {}
B 5 -22.5 -32.5 -17.5 -27.5 {name=VPWR dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=VGND dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=VPB dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=VNB dir=inout}
T {@symname} -38 -4 0 0 0.15 0.15 {}
T {@name} 42 -20 0 0 0.15 0.15 {}
