* Ideal buffer through 10 kohm
.subckt ideal_buffer A VDDC VGND VNB VPB VPWR Y
E_DRIVE drive VGND A VGND 1
R_OUT drive Y 10k
.ends ideal_buffer
