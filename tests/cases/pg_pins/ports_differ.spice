* inv_1 whose subckt line has lost VDDC
.subckt uvhold_sc__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VDDC:B VPWR:B VPB:B VNB:B VGND:B
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
