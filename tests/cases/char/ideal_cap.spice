* Ideal buffer with a 2 fF input
.subckt ideal_cap A VDDC VGND VNB VPB VPWR Y
C_IN A VGND 2f
E_DRIVE drive VGND A VGND 1
R_OUT drive Y 10k
.ends ideal_cap
