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
T {A1} -36 -46 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {A2} -36 -6 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {B1} -36 34 0 0 0.15 0.15 {}
L 4 60 0 40 0 {}
T {Y} 26 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=A2 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=B1 dir=in}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPWR dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=VGND dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VPB dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VNB dir=inout}
T {@symname} -38 -64 0 0 0.15 0.15 {}
T {@name} 42 -80 0 0 0.15 0.15 {}
