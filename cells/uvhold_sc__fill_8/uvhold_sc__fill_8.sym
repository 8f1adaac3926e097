v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
L 4 -30 -80 -30 -60 {}
L 4 0 -80 0 -60 {}
L 4 30 -80 30 -60 {}
L 4 -30 60 -30 80 {}
L 4 30 60 30 80 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDDC dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=VGND dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=VNB dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=VPB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VPWR dir=inout}
T {VDDC} -30 -55 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {VPB} 30 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} -30 42 0 0 0.15 0.15 {hcenter=true}
T {VNB} 30 42 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -105 0 0 0.2 0.2 {hcenter=true}
