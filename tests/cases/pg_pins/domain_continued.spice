* lector_inv_1 with its pull-up split over a continuation line
.subckt uvhold_sc__lector_inv_1 A VDDC VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VDDC:B VPWR:B VPB:B VNB:B VGND:B
XMP node_a A
+ VDDC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XLT1 Y node_b node_a VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5 nf=1 m=1
XLT2 Y node_a node_b VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.65 nf=1 m=1
XMN node_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
