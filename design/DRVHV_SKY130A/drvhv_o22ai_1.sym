v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -90 40 -90 {}
L 4 -40 90 40 90 {}
L 4 -40 -90 -40 90 {}
L 4 40 -90 40 90 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
L 4 -20 90 -20 110 {}
L 4 20 90 20 110 {}
L 4 -60 -60 -40 -60 {}
T {A1} -36 -66 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {A2} -36 -26 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {B1} -36 14 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {B2} -36 54 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {Y} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -62.5 -62.5 -57.5 -57.5 {name=A1 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B1 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=B2 dir=in}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VPWR dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=VGND dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=VPB dir=inout}
B 5 17.5 107.5 22.5 112.5 {name=VNB dir=inout}
T {@symname} -38 -84 0 0 0.15 0.15 {}
T {@name} 42 -100 0 0 0.15 0.15 {}
