* Kit cell stand-ins

* Clock gate
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
.model pass sw vt=0 vh=0.01 ron=100 roff=1e12

* Latch GATE while CLK is low
B_HALF half VGND V = 0.5 * v(VPWR, VGND)
S_LATCH GATE latched half CLK pass
C_LATCHED latched VGND 1f
B_KEEP latched VGND I = (v(latched, VGND)
+ - v(VPWR, VGND) * 0.5 * (1 + tanh(20 * (v(latched, VGND) - v(half, VGND))))) / 1meg

* Pass CLK while the latched GATE is high
B_GCLK GCLK VGND V = v(VPWR, VGND) * 0.5 * (1 + tanh(20 * (v(CLK, VGND) - v(half, VGND))))
+ * 0.5 * (1 + tanh(20 * (v(latched, VGND) - v(half, VGND))))
.ends

* Inverter
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
B_Y Y VGND V = v(VPWR, VGND) * 0.5 * (1 - tanh(20 * (v(A, VGND) - 0.5 * v(VPWR, VGND))))
.ends

* Two-input NOR
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
B_Y Y VGND V = v(VPWR, VGND) * 0.5 * (1 - tanh(20 * (v(A, VGND) - 0.5 * v(VPWR, VGND))))
+ * 0.5 * (1 - tanh(20 * (v(B, VGND) - 0.5 * v(VPWR, VGND))))
.ends

* Buffers
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
B_X X VGND V = v(VPWR, VGND) * 0.5 * (1 + tanh(20 * (v(A, VGND) - 0.5 * v(VPWR, VGND))))
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
B_X X VGND V = v(VPWR, VGND) * 0.5 * (1 + tanh(20 * (v(A, VGND) - 0.5 * v(VPWR, VGND))))
.ends

* Flip-flop with reset, built like the retention stand-in without its store
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
+ qlevel=-1 qfrom=0 cclk=1.5f clk_to_vpwr=1e15 clk_to_vgnd=1e15 cint=5f leak=2n
.model pass sw vt=0 vh=0.01 ron=100 roff=1e12
.model keep sw vt=0 vh=0.01 ron=1meg roff=1e12
.model charge sw vt=0 vh=0.01 ron=20k roff=1e12

* Take half of VPWR, stopped at ground, for the thresholds
B_RAIL rail VGND V = max(v(VPWR, VGND), 0)
E_HALF half VGND rail VGND 0.5

* Load CLK, with a leak to each rail
C_CLK CLK VGND {cclk}
R_CLK_VPWR CLK VPWR {clk_to_vpwr}
R_CLK_VGND CLK VGND {clk_to_vgnd}

* Charge an inner node from VPWR while CLK is high, and draw the leakage
S_CHARGE VPWR inner CLK half charge
S_DUMP inner VGND half CLK pass
C_INNER inner VGND {cint}
I_LEAK VPWR VGND {leak}
C_VPWR VPWR VGND 10f

* Pass D to the master while CLK is low and to the slave while it is high
S_MASTER D master half CLK pass
E_MASTER_OUT master_out VGND master VGND 1
S_SLAVE master_out slave CLK half pass
C_MASTER master VGND 1f
C_SLAVE slave VGND 1f

* Keep the slave at its rails
S_SLAVE_UP rail slave slave half keep
S_SLAVE_DOWN slave VGND half slave keep

* Clear both on RESET_B low
S_CLEAR_MASTER master VGND half RESET_B pass
S_CLEAR_SLAVE slave VGND half RESET_B pass

* Drive Q from the slave, or at a planted fraction of VPWR
B_Q Q VGND V = {qlevel} >= 0 && time >= {qfrom} ? {qlevel} * v(VPWR, VGND) : v(slave, VGND)
.ends
