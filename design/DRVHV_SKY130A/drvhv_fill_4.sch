v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drvhv_fill_4 -- filler: rails, nwell and hvi only; no devices} -120 -110 0 0 0.3 0.3 {}
T {Supply pins only: the layout holds no devices, so LVS compares ports alone.} -120 -80 0 0 0.2 0.2 {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=VPWR}
C {iopin.sym} 0 0 0 0 {name=p2 lab=VGND}
