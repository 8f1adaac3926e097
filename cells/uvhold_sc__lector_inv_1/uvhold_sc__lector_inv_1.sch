v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -460 420 -430 {lab=VDDC}
N 420 -400 460 -400 {lab=VPB}
N 420 -370 420 -360 {lab=node_a}
N 420 -360 420 -350 {lab=node_a}
N 420 -360 470 -360 {lab=node_a}
N 340 -320 380 -320 {lab=node_b}
N 420 -320 460 -320 {lab=VPB}
N 420 -290 420 -260 {lab=Y}
N 420 -260 420 -230 {lab=Y}
N 420 -260 520 -260 {lab=Y}
N 340 -200 380 -200 {lab=node_a}
N 420 -200 460 -200 {lab=VNB}
N 420 -170 420 -160 {lab=node_b}
N 420 -160 420 -150 {lab=node_b}
N 420 -160 470 -160 {lab=node_b}
N 420 -120 460 -120 {lab=VNB}
N 420 -90 420 -60 {lab=VGND}
N 300 -400 380 -400 {lab=A}
N 300 -400 300 -260 {lab=A}
N 300 -260 300 -120 {lab=A}
N 300 -120 380 -120 {lab=A}
N 260 -260 300 -260 {lab=A}
C {ipin.sym} 260 -260 0 0 {name=p1 lab=A}
C {opin.sym} 520 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} 120 -460 0 1 {name=p3 lab=VDDC}
C {iopin.sym} 120 -430 0 1 {name=p4 lab=VPWR}
C {iopin.sym} 120 -400 0 1 {name=p5 lab=VPB}
C {iopin.sym} 120 -90 0 1 {name=p6 lab=VNB}
C {iopin.sym} 120 -60 0 1 {name=p7 lab=VGND}
C {lab_pin.sym} 420 -460 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} 460 -400 2 0 {name=l2 lab=VPB}
C {lab_pin.sym} 470 -360 2 0 {name=l3 lab=node_a}
C {lab_pin.sym} 340 -320 0 0 {name=l4 lab=node_b}
C {lab_pin.sym} 460 -320 2 0 {name=l5 lab=VPB}
C {lab_pin.sym} 340 -200 0 0 {name=l6 lab=node_a}
C {lab_pin.sym} 460 -200 2 0 {name=l7 lab=VNB}
C {lab_pin.sym} 470 -160 2 0 {name=l8 lab=node_b}
C {lab_pin.sym} 460 -120 2 0 {name=l9 lab=VNB}
C {lab_pin.sym} 420 -60 0 0 {name=l10 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=MP
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -320 0 0 {name=LT1
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=LT2
W=0.65
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MN
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
