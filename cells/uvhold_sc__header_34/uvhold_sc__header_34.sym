v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -30 -100 -30 -80 {}
L 4 0 -100 0 -80 {}
L 4 30 -100 30 -80 {}
L 4 -30 80 -30 100 {}
L 4 30 80 30 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SLEEP dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=SLEEP_ACK dir=out}
B 5 -32.5 -102.5 -27.5 -97.5 {name=VDDC dir=inout}
B 5 -32.5 97.5 -27.5 102.5 {name=VGND dir=inout}
B 5 27.5 97.5 32.5 102.5 {name=VNB dir=inout}
B 5 27.5 -102.5 32.5 -97.5 {name=VPB dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VPWR dir=inout}
T {SLEEP} -75 -5 0 0 0.2 0.2 {}
T {SLEEP_ACK} 75 -5 0 1 0.2 0.2 {}
T {VDDC} -30 -75 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {VPB} 30 -75 0 0 0.15 0.15 {hcenter=true}
T {VGND} -30 62 0 0 0.15 0.15 {hcenter=true}
T {VNB} 30 62 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -125 0 0 0.2 0.2 {hcenter=true}
