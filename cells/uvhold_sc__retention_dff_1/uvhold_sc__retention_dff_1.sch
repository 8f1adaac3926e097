v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -900 0 0 {name=p1 lab=CLK}
C {ipin.sym} 100 -870 0 0 {name=p2 lab=D}
C {opin.sym} 1300 -840 0 0 {name=p3 lab=Q}
C {ipin.sym} 100 -810 0 0 {name=p4 lab=RESTORE}
C {ipin.sym} 100 -780 0 0 {name=p5 lab=SAVE}
C {iopin.sym} 100 -750 0 1 {name=p6 lab=VDDC}
C {iopin.sym} 100 -720 0 1 {name=p7 lab=VGND}
C {iopin.sym} 100 -690 0 1 {name=p8 lab=VNB}
C {iopin.sym} 100 -660 0 1 {name=p9 lab=VPB}
C {iopin.sym} 100 -630 0 1 {name=p10 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=C1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 320 -430 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=C1N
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
C {lab_pin.sym} 280 -250 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 320 -280 0 1 {name=l6 lab=clk_n}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=C2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 580 -400 0 0 {name=l9 lab=clk_n}
C {lab_pin.sym} 620 -430 0 1 {name=l10 lab=VPWR}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=clk_p}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=C2N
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
C {lab_pin.sym} 580 -250 0 0 {name=l13 lab=clk_n}
C {lab_pin.sym} 620 -280 0 1 {name=l14 lab=clk_p}
C {lab_pin.sym} 620 -220 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -400 0 0 {name=M1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 880 -400 0 0 {name=l17 lab=clk_p}
C {lab_pin.sym} 920 -430 0 1 {name=l18 lab=D}
C {lab_pin.sym} 920 -370 0 1 {name=l19 lab=master}
C {lab_pin.sym} 920 -400 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M1N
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
C {lab_pin.sym} 880 -250 0 0 {name=l21 lab=clk_n}
C {lab_pin.sym} 920 -280 0 1 {name=l22 lab=master}
C {lab_pin.sym} 920 -220 0 1 {name=l23 lab=D}
C {lab_pin.sym} 920 -250 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -400 0 0 {name=M2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1180 -400 0 0 {name=l25 lab=master}
C {lab_pin.sym} 1220 -430 0 1 {name=l26 lab=VPWR}
C {lab_pin.sym} 1220 -370 0 1 {name=l27 lab=master_n}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M2N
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
C {lab_pin.sym} 1180 -250 0 0 {name=l29 lab=master}
C {lab_pin.sym} 1220 -280 0 1 {name=l30 lab=master_n}
C {lab_pin.sym} 1220 -220 0 1 {name=l31 lab=VGND}
C {lab_pin.sym} 1220 -250 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -400 0 0 {name=M3P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1480 -400 0 0 {name=l33 lab=master_n}
C {lab_pin.sym} 1520 -430 0 1 {name=l34 lab=VPWR}
C {lab_pin.sym} 1520 -370 0 1 {name=l35 lab=master_hp}
C {lab_pin.sym} 1520 -400 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M3N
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
C {lab_pin.sym} 1480 -250 0 0 {name=l37 lab=master_n}
C {lab_pin.sym} 1520 -280 0 1 {name=l38 lab=master_hn}
C {lab_pin.sym} 1520 -220 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 1520 -250 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -400 0 0 {name=M4P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1780 -400 0 0 {name=l41 lab=clk_n}
C {lab_pin.sym} 1820 -430 0 1 {name=l42 lab=master_hp}
C {lab_pin.sym} 1820 -370 0 1 {name=l43 lab=master}
C {lab_pin.sym} 1820 -400 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M4N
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
C {lab_pin.sym} 1780 -250 0 0 {name=l45 lab=clk_p}
C {lab_pin.sym} 1820 -280 0 1 {name=l46 lab=master}
C {lab_pin.sym} 1820 -220 0 1 {name=l47 lab=master_hn}
C {lab_pin.sym} 1820 -250 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -400 0 0 {name=S1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2080 -400 0 0 {name=l49 lab=clk_n}
C {lab_pin.sym} 2120 -430 0 1 {name=l50 lab=master_n}
C {lab_pin.sym} 2120 -370 0 1 {name=l51 lab=slave}
C {lab_pin.sym} 2120 -400 0 1 {name=l52 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=S1N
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
C {lab_pin.sym} 2080 -250 0 0 {name=l53 lab=clk_p}
C {lab_pin.sym} 2120 -280 0 1 {name=l54 lab=slave}
C {lab_pin.sym} 2120 -220 0 1 {name=l55 lab=master_n}
C {lab_pin.sym} 2120 -250 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 100 0 0 {name=S2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l57 lab=slave}
C {lab_pin.sym} 320 70 0 1 {name=l58 lab=VPWR}
C {lab_pin.sym} 320 130 0 1 {name=l59 lab=slave_n}
C {lab_pin.sym} 320 100 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=S2N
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
C {lab_pin.sym} 280 250 0 0 {name=l61 lab=slave}
C {lab_pin.sym} 320 220 0 1 {name=l62 lab=slave_n}
C {lab_pin.sym} 320 280 0 1 {name=l63 lab=VGND}
C {lab_pin.sym} 320 250 0 1 {name=l64 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=S3P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l65 lab=slave_n}
C {lab_pin.sym} 620 70 0 1 {name=l66 lab=VPWR}
C {lab_pin.sym} 620 130 0 1 {name=l67 lab=slave_hp}
C {lab_pin.sym} 620 100 0 1 {name=l68 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=S3N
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
C {lab_pin.sym} 580 250 0 0 {name=l69 lab=slave_n}
C {lab_pin.sym} 620 220 0 1 {name=l70 lab=slave_hn}
C {lab_pin.sym} 620 280 0 1 {name=l71 lab=VGND}
C {lab_pin.sym} 620 250 0 1 {name=l72 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 100 0 0 {name=S4P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l73 lab=restore_p}
C {lab_pin.sym} 920 70 0 1 {name=l74 lab=slave_hp}
C {lab_pin.sym} 920 130 0 1 {name=l75 lab=slave_rp}
C {lab_pin.sym} 920 100 0 1 {name=l76 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=S4N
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
C {lab_pin.sym} 880 250 0 0 {name=l77 lab=restore_n}
C {lab_pin.sym} 920 220 0 1 {name=l78 lab=slave_rn}
C {lab_pin.sym} 920 280 0 1 {name=l79 lab=slave_hn}
C {lab_pin.sym} 920 250 0 1 {name=l80 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 100 0 0 {name=S5P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l81 lab=clk_p}
C {lab_pin.sym} 1220 70 0 1 {name=l82 lab=slave_rp}
C {lab_pin.sym} 1220 130 0 1 {name=l83 lab=slave}
C {lab_pin.sym} 1220 100 0 1 {name=l84 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=S5N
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
C {lab_pin.sym} 1180 250 0 0 {name=l85 lab=clk_n}
C {lab_pin.sym} 1220 220 0 1 {name=l86 lab=slave}
C {lab_pin.sym} 1220 280 0 1 {name=l87 lab=slave_rn}
C {lab_pin.sym} 1220 250 0 1 {name=l88 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 100 0 0 {name=QP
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
C {lab_pin.sym} 1480 100 0 0 {name=l89 lab=slave}
C {lab_pin.sym} 1520 70 0 1 {name=l90 lab=VPWR}
C {lab_pin.sym} 1520 130 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 1520 100 0 1 {name=l92 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=QN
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
C {lab_pin.sym} 1480 250 0 0 {name=l93 lab=slave}
C {lab_pin.sym} 1520 220 0 1 {name=l94 lab=Q}
C {lab_pin.sym} 1520 280 0 1 {name=l95 lab=VGND}
C {lab_pin.sym} 1520 250 0 1 {name=l96 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 100 0 0 {name=V1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1780 100 0 0 {name=l97 lab=SAVE}
C {lab_pin.sym} 1820 70 0 1 {name=l98 lab=VDDC}
C {lab_pin.sym} 1820 130 0 1 {name=l99 lab=save_n}
C {lab_pin.sym} 1820 100 0 1 {name=l100 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=V1N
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
C {lab_pin.sym} 1780 250 0 0 {name=l101 lab=SAVE}
C {lab_pin.sym} 1820 220 0 1 {name=l102 lab=save_n}
C {lab_pin.sym} 1820 280 0 1 {name=l103 lab=VGND}
C {lab_pin.sym} 1820 250 0 1 {name=l104 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 100 0 0 {name=V2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2080 100 0 0 {name=l105 lab=save_n}
C {lab_pin.sym} 2120 70 0 1 {name=l106 lab=VDDC}
C {lab_pin.sym} 2120 130 0 1 {name=l107 lab=save_p}
C {lab_pin.sym} 2120 100 0 1 {name=l108 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=V2N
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
C {lab_pin.sym} 2080 250 0 0 {name=l109 lab=save_n}
C {lab_pin.sym} 2120 220 0 1 {name=l110 lab=save_p}
C {lab_pin.sym} 2120 280 0 1 {name=l111 lab=VGND}
C {lab_pin.sym} 2120 250 0 1 {name=l112 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=R1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 280 600 0 0 {name=l113 lab=RESTORE}
C {lab_pin.sym} 320 570 0 1 {name=l114 lab=VDDC}
C {lab_pin.sym} 320 630 0 1 {name=l115 lab=restore_n}
C {lab_pin.sym} 320 600 0 1 {name=l116 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=R1N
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
C {lab_pin.sym} 280 750 0 0 {name=l117 lab=RESTORE}
C {lab_pin.sym} 320 720 0 1 {name=l118 lab=restore_n}
C {lab_pin.sym} 320 780 0 1 {name=l119 lab=VGND}
C {lab_pin.sym} 320 750 0 1 {name=l120 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 600 0 0 {name=R2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l121 lab=restore_n}
C {lab_pin.sym} 620 570 0 1 {name=l122 lab=VDDC}
C {lab_pin.sym} 620 630 0 1 {name=l123 lab=restore_p}
C {lab_pin.sym} 620 600 0 1 {name=l124 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=R2N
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
C {lab_pin.sym} 580 750 0 0 {name=l125 lab=restore_n}
C {lab_pin.sym} 620 720 0 1 {name=l126 lab=restore_p}
C {lab_pin.sym} 620 780 0 1 {name=l127 lab=VGND}
C {lab_pin.sym} 620 750 0 1 {name=l128 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=B1P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 880 600 0 0 {name=l129 lab=save_n}
C {lab_pin.sym} 920 570 0 1 {name=l130 lab=slave_n}
C {lab_pin.sym} 920 630 0 1 {name=l131 lab=balloon}
C {lab_pin.sym} 920 600 0 1 {name=l132 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=B1N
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
C {lab_pin.sym} 880 750 0 0 {name=l133 lab=save_p}
C {lab_pin.sym} 920 720 0 1 {name=l134 lab=balloon}
C {lab_pin.sym} 920 780 0 1 {name=l135 lab=slave_n}
C {lab_pin.sym} 920 750 0 1 {name=l136 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=B2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l137 lab=balloon}
C {lab_pin.sym} 1220 570 0 1 {name=l138 lab=VDDC}
C {lab_pin.sym} 1220 630 0 1 {name=l139 lab=balloon_n}
C {lab_pin.sym} 1220 600 0 1 {name=l140 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=B2N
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
C {lab_pin.sym} 1180 750 0 0 {name=l141 lab=balloon}
C {lab_pin.sym} 1220 720 0 1 {name=l142 lab=balloon_n}
C {lab_pin.sym} 1220 780 0 1 {name=l143 lab=VGND}
C {lab_pin.sym} 1220 750 0 1 {name=l144 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=B3P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1480 600 0 0 {name=l145 lab=balloon_n}
C {lab_pin.sym} 1520 570 0 1 {name=l146 lab=VDDC}
C {lab_pin.sym} 1520 630 0 1 {name=l147 lab=balloon_hp}
C {lab_pin.sym} 1520 600 0 1 {name=l148 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=B3N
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
C {lab_pin.sym} 1480 750 0 0 {name=l149 lab=balloon_n}
C {lab_pin.sym} 1520 720 0 1 {name=l150 lab=balloon_hn}
C {lab_pin.sym} 1520 780 0 1 {name=l151 lab=VGND}
C {lab_pin.sym} 1520 750 0 1 {name=l152 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 600 0 0 {name=B4P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1780 600 0 0 {name=l153 lab=save_p}
C {lab_pin.sym} 1820 570 0 1 {name=l154 lab=balloon_hp}
C {lab_pin.sym} 1820 630 0 1 {name=l155 lab=balloon}
C {lab_pin.sym} 1820 600 0 1 {name=l156 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=B4N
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
C {lab_pin.sym} 1780 750 0 0 {name=l157 lab=save_n}
C {lab_pin.sym} 1820 720 0 1 {name=l158 lab=balloon}
C {lab_pin.sym} 1820 780 0 1 {name=l159 lab=balloon_hn}
C {lab_pin.sym} 1820 750 0 1 {name=l160 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 600 0 0 {name=B5P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2080 600 0 0 {name=l161 lab=restore_n}
C {lab_pin.sym} 2120 570 0 1 {name=l162 lab=balloon_n}
C {lab_pin.sym} 2120 630 0 1 {name=l163 lab=slave}
C {lab_pin.sym} 2120 600 0 1 {name=l164 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=B5N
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
C {lab_pin.sym} 2080 750 0 0 {name=l165 lab=restore_p}
C {lab_pin.sym} 2120 720 0 1 {name=l166 lab=slave}
C {lab_pin.sym} 2120 780 0 1 {name=l167 lab=balloon_n}
C {lab_pin.sym} 2120 750 0 1 {name=l168 lab=VNB}
