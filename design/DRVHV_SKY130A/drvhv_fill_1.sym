v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout}
T {VPWR} 5 -38 0 0 0.2 0.2 {}
T {VGND} 5 26 0 0 0.2 0.2 {}
T {@symname} -36 -6 0 0 0.2 0.2 {}
T {@name} 45 -20 0 0 0.2 0.2 {}
