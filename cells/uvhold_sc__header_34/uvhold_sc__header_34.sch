v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -520 0 0 {name=p1 lab=SLEEP}
C {opin.sym} 1100 -520 0 0 {name=p2 lab=SLEEP_ACK}
C {iopin.sym} 100 -100 0 1 {name=p3 lab=VDDC}
C {iopin.sym} 100 -70 0 1 {name=p4 lab=VPWR}
C {iopin.sym} 100 -40 0 1 {name=p5 lab=VPB}
C {iopin.sym} 100 -10 0 1 {name=p6 lab=VNB}
C {iopin.sym} 100 20 0 1 {name=p7 lab=VGND}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=SLEEP}
C {lab_pin.sym} 320 -430 0 1 {name=l2 lab=VDDC}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=sleep_n}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 280 -250 0 0 {name=l5 lab=SLEEP}
C {lab_pin.sym} 320 -280 0 1 {name=l6 lab=sleep_n}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=VNB}
C {lab_pin.sym} 580 -400 0 0 {name=l9 lab=sleep_n}
C {lab_pin.sym} 620 -430 0 1 {name=l10 lab=VDDC}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=SLEEP_ACK}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VPB}
C {lab_pin.sym} 580 -250 0 0 {name=l13 lab=sleep_n}
C {lab_pin.sym} 620 -280 0 1 {name=l14 lab=SLEEP_ACK}
C {lab_pin.sym} 620 -220 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 880 -400 0 0 {name=l17 lab=SLEEP_ACK}
C {lab_pin.sym} 920 -430 0 1 {name=l18 lab=VDDC}
C {lab_pin.sym} 920 -370 0 1 {name=l19 lab=VPWR}
C {lab_pin.sym} 920 -400 0 1 {name=l20 lab=VPB}
C {lab_pin.sym} 880 -250 0 0 {name=l21 lab=SLEEP_ACK}
C {lab_pin.sym} 920 -280 0 1 {name=l22 lab=VPWR}
C {lab_pin.sym} 920 -220 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 920 -250 0 1 {name=l24 lab=VNB}
C {lab_pin.sym} 100 -520 0 0 {name=l25 lab=SLEEP}
C {lab_pin.sym} 1100 -520 0 0 {name=l26 lab=SLEEP_ACK}
C {lab_pin.sym} 100 -100 0 0 {name=l27 lab=VDDC}
C {lab_pin.sym} 100 -70 0 0 {name=l28 lab=VPWR}
C {lab_pin.sym} 100 -40 0 0 {name=l29 lab=VPB}
C {lab_pin.sym} 100 -10 0 0 {name=l30 lab=VNB}
C {lab_pin.sym} 100 20 0 0 {name=l31 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=B1P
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=B1N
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=B2P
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=B2N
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -400 0 0 {name=F
W=3.72
L=0.15
nf=1
mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=D
W=0.42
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
