LECTOR inverter cross-check at one point

* Corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8

* Options
.option gmin=1e-18

* Point, set from the control block
.param wlt1=1.0 llt2=0.15 cload=5f tstop=2e-6

* Cell
* Nodes a and b are named na and nb, because SPICE names ignore case and A is the input.
.subckt uvhold_sc__lector_inv_1 A Y VDDC VGND VPB VNB
XMP na A VDDC VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15 nf=1
XLT1 Y nb na VPB sky130_fd_pr__pfet_01v8_hvt W={wlt1} L=0.15 nf=1
XLT2 Y na nb VNB sky130_fd_pr__nfet_01v8 W=0.65 L={llt2} nf=1
XMN nb A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
.ends

* Bench
* The same bench as lector_sizing.sp.
VDDC vddc 0 {vdd}
VIN in 0 dc {vdd} pulse({vdd} 0 1n 0.1n 0.1n {tstop-11.1n} {2*tstop})
XDUT in y vddc 0 vddc 0 uvhold_sc__lector_inv_1
CLOAD y 0 {cload}
.save v(in) v(y) i(vddc)

.control
set num_threads=1

* Set the point
set width = 2.0
set length = 1.0
set load = 20f
set tstop = 4e-6
alterparam wlt1 = $width
alterparam llt2 = $length
alterparam cload = $load
alterparam tstop = $tstop
reset
let supply = @vddc[dc]
set vdd = "$&supply"
echo "POINT w=$width l=$length c=$load tstop=$tstop vdd=$vdd"

* Measure leakage at the operating point
op
let leak = -i(vddc)
set leak1 = "$&leak"
alter vin dc = 0
op
let leak = -i(vddc)
echo "OP a0=$&leak a1=$leak1"
destroy all

* Measure leakage at both ends of a DC sweep of A
dc vin 0 $vdd 0.01
let last = length(v(in)) - 1
let first_a = v(in)[0]
let last_a = v(in)[last]
let leak0 = -i(vddc)[0]
let leak1 = -i(vddc)[last]
echo "DC a0=$&leak0 a1=$&leak1 first=$&first_a last=$&last_a"
destroy all

* Measure the 90% settling time and write the waveform
reset
tran 10p $tstop 0 10p
let vhalf = 0.5*$vdd
let v90 = 0.9*$vdd
let tedge = $tstop - 10e-9
let tin = -1
let tcross = -1
let yedge = -1
meas tran tin when v(in)=$&vhalf fall=1
meas tran tcross when v(y)=$&v90 rise=last
meas tran yedge find v(y) at=$&tedge
let settle = tcross - tin
echo "TRAN tin=$&tin tcross=$&tcross yedge=$&yedge t90=$&settle"
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(in) v(y)
destroy all

* Read the VDDC current 5 us after A rises, for comparison only
reset
alter vin dc = 0
alter @vin[pulse] = [ 0 $vdd 1n 0.1n 0.1n 1 2 ]
tran 10p 6u 0 10p
let ahigh = -1
let tail = 1
meas tran ahigh find v(in) at=5u
meas tran tail avg i(vddc) from=5u to=6u
let tail = -tail
echo "TAIL a=$&ahigh i=$&tail"
echo "DONE"
.endc
.end
