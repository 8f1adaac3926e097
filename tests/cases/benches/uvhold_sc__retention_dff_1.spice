* Retention flip-flop stand-in
.subckt uvhold_sc__retention_dff_1 CLK D Q RESTORE SAVE VDDC VGND VNB VPB VPWR
+ qlevel=-1 qfrom=0 restored=-1 drift=0 drift_n=0 cclk=2f clk_to_vpwr=1e15 clk_to_vgnd=1e15 cint=2f leak=1n
.model pass sw vt=0 vh=0.01 ron=100 roff=1e12
.model keep sw vt=0 vh=0.01 ron=1meg roff=1e12
.model charge sw vt=0 vh=0.01 ron=20k roff=1e12

* Take half of each rail for the thresholds
* The latch rail stops at ground, since a VPWR dipping below it would turn
* the slave's keepers into an oscillator.
B_RAIL rail VGND V = max(v(VPWR, VGND), 0)
E_HALF half VGND rail VGND 0.5
E_HALFC halfc VGND VDDC VGND 0.5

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

* Keep the slave at its rails, which follow VPWR, so it is lost asleep
S_SLAVE_UP rail slave slave half keep
S_SLAVE_DOWN slave VGND half slave keep

* Copy the slave to the store on VDDC while SAVE is high
E_SLAVE_OUT slave_out VGND slave VGND 1
S_SAVE slave_out held SAVE halfc pass
C_HELD held VGND 1f
S_HELD_UP VDDC held held halfc keep
S_HELD_DOWN held VGND halfc held keep

* Drive the balloon nets from the store, each drifted toward the opposite rail
E_BALLOON_BASE balloon_base VGND VDDC VGND {drift}
E_BALLOON balloon balloon_base held VGND {1 - 2 * drift}
E_BALLOON_N_BASE balloon_n_base VGND VDDC VGND {1 - drift_n}
E_BALLOON_N balloon_n balloon_n_base held VGND {2 * drift_n - 1}

* Copy the balloon back to the slave while RESTORE is high, and mark the restore
S_RESTORE balloon slave RESTORE halfc pass
S_FLAG VDDC flag RESTORE halfc pass
C_FLAG flag VGND 1f
S_FLAG_UP VDDC flag flag halfc keep OFF
S_FLAG_DOWN flag VGND halfc flag keep ON

* Drive Q from the slave, or at a planted fraction of VPWR
B_Q Q VGND V = v(flag, VGND) > v(halfc, VGND)
+ ? ({restored} >= 0 ? {restored} * v(VPWR, VGND) : v(slave, VGND))
+ : ({qlevel} >= 0 && time >= {qfrom} ? {qlevel} * v(VPWR, VGND) : v(slave, VGND))
.ends
