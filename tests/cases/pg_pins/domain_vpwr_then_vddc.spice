* lector_inv_1 with a second pull-up on VPWR ahead of the one on VDDC
.subckt uvhold_sc__lector_inv_1 A VDDC VGND VNB VPB VPWR Y
*.PININFO A:I Y:O VDDC:B VPWR:B VPB:B VNB:B VGND:B
XMP2 node_a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMP node_a A VDDC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XLT1 Y node_b node_a VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5 nf=1 m=1
XLT2 Y node_a node_b VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.65 nf=1 m=1
XMN node_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
