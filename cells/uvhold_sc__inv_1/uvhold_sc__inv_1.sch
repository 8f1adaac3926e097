v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -380 420 -350 {lab=VPWR}
N 420 -320 460 -320 {lab=VPB}
N 420 -290 420 -260 {lab=Y}
N 420 -260 420 -230 {lab=Y}
N 420 -260 500 -260 {lab=Y}
N 380 -320 380 -260 {lab=A}
N 380 -260 380 -200 {lab=A}
N 320 -260 380 -260 {lab=A}
N 420 -200 460 -200 {lab=VNB}
N 420 -170 420 -140 {lab=VGND}
C {ipin.sym} 320 -260 0 0 {name=p1 lab=A}
C {opin.sym} 500 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} 120 -400 0 1 {name=p3 lab=VDDC}
C {iopin.sym} 120 -370 0 1 {name=p4 lab=VPWR}
C {iopin.sym} 120 -340 0 1 {name=p5 lab=VPB}
C {iopin.sym} 120 -170 0 1 {name=p6 lab=VNB}
C {iopin.sym} 120 -140 0 1 {name=p7 lab=VGND}
C {lab_pin.sym} 420 -380 0 0 {name=l1 lab=VPWR}
C {lab_pin.sym} 460 -320 2 0 {name=l2 lab=VPB}
C {lab_pin.sym} 460 -200 2 0 {name=l3 lab=VNB}
C {lab_pin.sym} 420 -140 0 0 {name=l4 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -320 0 0 {name=MP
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN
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
