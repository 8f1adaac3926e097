Plain inverter reference bench

* Corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8

* Options
.option gmin=1e-18

* Load
.param cload=5f

* Cell
.subckt uvhold_sc__inv_1 A Y VDDC VGND VPB VNB
XMP Y A VDDC VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 nf=1
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
.ends

* Bench
* A starts high, falls at 1 ns and rises at 90 ns.
VDDC vddc 0 {vdd}
VIN in 0 dc {vdd} pulse({vdd} 0 1n 0.1n 0.1n 88.9n 200n)
XDUT in y vddc 0 vddc 0 uvhold_sc__inv_1
CLOAD y 0 {cload}
.save v(in) v(y) i(vddc)
.end
