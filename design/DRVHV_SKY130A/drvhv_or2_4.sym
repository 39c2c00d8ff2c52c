v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
L 4 -60 -20 -40 -20 {}
T {A} -36 -26 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {B} -36 14 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {X} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
T {@symname} -38 -44 0 0 0.15 0.15 {}
T {@name} 42 -60 0 0 0.15 0.15 {}
