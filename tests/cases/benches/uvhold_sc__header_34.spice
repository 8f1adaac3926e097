* Header switch stand-in
.subckt uvhold_sc__header_34 SLEEP SLEEP_ACK VDDC VGND VNB VPB VPWR
+ ron=10 wake=1n dip=0 settle=0
* The switches have no hysteresis, so they turn at half VDDC exactly and
* the wake takes the planted delay.
.model pass sw vt=0 vh=0 ron=1 roff=1e12

* Acknowledge SLEEP at once
B_ACK SLEEP_ACK VGND V = v(SLEEP, VGND)

* Delay the turn-on by the wake time
R_DELAY SLEEP delayed {wake / ln(2) / 1p}
C_DELAY delayed VGND 1p
B_ON on VGND V = 0.5 * v(VDDC, VGND) - max(v(SLEEP, VGND), v(delayed, VGND))

* Pull VPWR to VDDC while on
S_UP VDDC up on VGND pass
R_UP up VPWR {ron}
C_VPWR VPWR VGND 100f

* Pull VPWR down while off, first to the dip and then to the settled level
S_DOWN VPWR down VGND on pass
R_DOWN down target 100
B_TARGET target VGND V = v(VDDC, VGND)
+ * ({dip} + ({settle} - {dip}) * v(delayed, VGND) / max(v(VDDC, VGND), 1m))
.ends
