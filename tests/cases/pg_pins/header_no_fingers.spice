* Test case: the two-finger header without its fingers, so no PMOS reaches VPWR
.subckt uvhold_sc__header_2 SLEEP SLEEP_ACK VDDC VGND VNB VPB VPWR
*.PININFO SLEEP:I SLEEP_ACK:O VDDC:B VPWR:B VPB:B VNB:B VGND:B
XB1P sleep_n SLEEP VDDC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XB1N sleep_n SLEEP VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XB2P SLEEP_ACK sleep_n VDDC VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XB2N SLEEP_ACK sleep_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XD VPWR SLEEP_ACK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
