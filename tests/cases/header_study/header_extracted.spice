* uvhold_sc__header_34, extracted by Magic
.subckt uvhold_sc__header_34 SLEEP SLEEP_ACK VDDC VGND VNB VPB VPWR
X0 VPWR__label6xt10 SLEEP_ACK__label1xt10 VDDC__label2xt10 VPB__label9xt28 sky130_fd_pr__pfet_01v8_hvt ad=0.5208 pd=4 as=0.5208 ps=4 w=3.72 l=0.15
X1 VDDC__label2xt9 SLEEP_ACK__label1xt9 VPWR__label6xt9 VPB__label9xt29 sky130_fd_pr__pfet_01v8_hvt ad=0.5208 pd=4 as=0.5208 ps=4 w=3.72 l=0.15
X2 VPWR__label6xt8 SLEEP_ACK__label1xt8 VDDC__label2xt8 VPB__label9xt30 sky130_fd_pr__pfet_01v8_hvt ad=0.5208 pd=4 as=0.5208 ps=4 w=3.72 l=0.15
.ends
