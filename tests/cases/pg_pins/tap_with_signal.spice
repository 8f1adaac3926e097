* tap_1 with a signal port and no devices
.subckt uvhold_sc__tap_1 A VDDC VGND VNB VPB VPWR
*.PININFO A:I VDDC:B VPWR:B VPB:B VNB:B VGND:B
.ends
