v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 120 -400 0 1 {name=p1 lab=VDDC}
C {iopin.sym} 120 -370 0 1 {name=p2 lab=VPWR}
C {iopin.sym} 120 -340 0 1 {name=p3 lab=VPB}
C {iopin.sym} 120 -170 0 1 {name=p4 lab=VNB}
C {iopin.sym} 120 -140 0 1 {name=p5 lab=VGND}
T {The n-well tap ties VPB to VDDC and the p-well tap ties VNB to VGND in the layout.
They stay separate ports here, because xschem flags two ports on one net as a short.} 60 -280 0 0 0.3 0.3 {}
