v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 -40 -140 -40 -120 {}
L 4 0 -140 0 -120 {}
L 4 40 -140 40 -120 {}
L 4 -30 120 -30 140 {}
L 4 30 120 30 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CLK dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=RESTORE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SAVE dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDC dir=inout}
B 5 -32.5 137.5 -27.5 142.5 {name=VGND dir=inout}
B 5 27.5 137.5 32.5 142.5 {name=VNB dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VPB dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=VPWR dir=inout}
T {CLK} -95 -65 0 0 0.2 0.2 {}
T {D} -95 -25 0 0 0.2 0.2 {}
T {SAVE} -95 15 0 0 0.2 0.2 {}
T {RESTORE} -95 55 0 0 0.2 0.2 {}
T {Q} 95 -5 0 1 0.2 0.2 {}
T {VDDC} -40 -115 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 0 -115 0 0 0.15 0.15 {hcenter=true}
T {VPB} 40 -115 0 0 0.15 0.15 {hcenter=true}
T {VGND} -30 102 0 0 0.15 0.15 {hcenter=true}
T {VNB} 30 102 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 150 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -165 0 0 0.2 0.2 {hcenter=true}
