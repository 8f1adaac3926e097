Header on-resistance

* Corner
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option gmin=1e-18
.param vdd=1.8

* Load and finger, set by ron.sh
.param iload=1m finger_w=1.5

* Cell
.include cells/uvhold_sc__header_34/uvhold_sc__header_34.spice

* Header switched on, with the load drawn from VPWR
VDDC vddc 0 {vdd}
VSLEEP sleep 0 0
XH sleep ack vddc 0 0 vddc vpwr uvhold_sc__header_34
ILOAD vpwr 0 {iload}

* One finger alone, gate low, with its source-drain voltage swept by VSD
VFS fsource 0 {vdd}
VSD fsource fdrain 0
XF fdrain 0 fsource fsource sky130_fd_pr__pfet_01v8_hvt L=0.15 W={finger_w} nf=1

.control
* Measure the header at the load
op
let ron_ohm = (v(vddc) - v(vpwr)) / @iload[dc]
let headroom = v(vddc) - v(vpwr)
print ron_ohm headroom

* Sweep the finger at small source-drain voltage and take 5 mV over its current
dc vsd 0 20m 5m
let current = -i(vsd)
let finger_ron_ohm = 5e-3 / current[1]
print finger_ron_ohm
.endc
.end
