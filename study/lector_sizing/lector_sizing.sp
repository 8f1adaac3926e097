LECTOR inverter sizing sweep

* Corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8

* Options
.option gmin=1e-18

* Sweep values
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
* A starts high, falls at 1 ns and rises again 10 ns before tstop. The
* PULSE corners are breakpoints, so every edge lands on a time point.
VDDC vddc 0 {vdd}
VIN in 0 dc {vdd} pulse({vdd} 0 1n 0.1n 0.1n {tstop-11.1n} {2*tstop})
XDUT in y vddc 0 vddc 0 uvhold_sc__lector_inv_1
CLOAD y 0 {cload}
.save v(in) v(y) i(vddc)

.control
set num_threads=1
set tries=6

* Guess tstop from the previous point, doubling it when Y has not settled
set first = 2e-6
set ratio = 40

* Read the supply
let supply = @vddc[dc]
set vdd = "$&supply"

foreach w 0.42 0.65 1.0 1.5 2.0
  foreach l 0.15 0.25 0.5 0.75 1.0
    alterparam wlt1 = $w
    alterparam llt2 = $l
    reset

    * Measure leakage with A high, then A low
    op
    let leak = -i(vddc)
    set leak1 = "$&leak"
    alter vin dc = 0
    op
    let leak = -i(vddc)
    echo "LEAK cell=lector w=$w l=$l a0=$&leak a1=$leak1"
    destroy all

    * Run each load until Y settles before A rises
    set tstop = $first
    set small = 0
    foreach c 5f 20f
      set settled = 0
      repeat $tries
        alterparam cload = $c
        alterparam tstop = $tstop
        reset
        tran 10p $tstop 0 10p
        let vhalf = 0.5*$vdd
        let v90 = 0.9*$vdd
        let tedge = $tstop - 10e-9
        let tin = -1
        let tcross = -1
        let yedge = -1
        let trise = -1
        let tfall = -1
        meas tran tin when v(in)=$&vhalf fall=1
        meas tran tcross when v(y)=$&v90 rise=last
        meas tran yedge find v(y) at=$&tedge
        meas tran trise trig v(in) val=$&vhalf fall=1 targ v(y) val=$&vhalf rise=1
        meas tran tfall trig v(in) val=$&vhalf rise=1 targ v(y) val=$&vhalf fall=1
        if tcross > 0
          if yedge > v90
            let settle = tcross - tin
            set t90 = "$&settle"
            set settled = 1
          end
        end
        if $settled = 1
          echo "TRAN cell=lector w=$w l=$l c=$c tstop=$tstop rise=$&trise fall=$&tfall t90=$t90"
          destroy all
          break
        end
        echo "RETRY cell=lector w=$w l=$l c=$c tstop=$tstop yedge=$&yedge"
        set tried = $tstop
        let longer = $tstop * 2
        set tstop = "$&longer"
        destroy all
      end
      if $settled = 0
        echo "TRAN cell=lector w=$w l=$l c=$c tstop=$tried rise=failed fall=failed t90=failed"
      else
        if $c eq 5f
          set small = $t90
          let guess = 1.5*$t90 + 100e-9
          set first = "$&guess"
          let guess = 1.25*$ratio*$t90 + 100e-9
          set tstop = "$&guess"
        else
          if $small > 0
            let guess = $t90/$small
            set ratio = "$&guess"
          end
        end
        destroy all
      end
    end
  end
end

* Measure the plain inverter
source plain_inv.sp
op
let leak = -i(vddc)
set leak1 = "$&leak"
alter vin dc = 0
op
let leak = -i(vddc)
echo "LEAK cell=plain w=0 l=0 a0=$&leak a1=$leak1"
destroy all
foreach c 5f 20f
  alterparam cload = $c
  reset
  tran 10p 100e-9 0 10p
  let vhalf = 0.5*$vdd
  let v90 = 0.9*$vdd
  let tin = -1
  let tcross = -1
  let yedge = -1
  let trise = -1
  let tfall = -1
  meas tran tin when v(in)=$&vhalf fall=1
  meas tran tcross when v(y)=$&v90 rise=last
  meas tran yedge find v(y) at=90e-9
  meas tran trise trig v(in) val=$&vhalf fall=1 targ v(y) val=$&vhalf rise=1
  meas tran tfall trig v(in) val=$&vhalf rise=1 targ v(y) val=$&vhalf fall=1
  set settled = 0
  if tcross > 0
    if yedge > v90
      let settle = tcross - tin
      set t90 = "$&settle"
      set settled = 1
    end
  end
  if $settled = 1
    echo "TRAN cell=plain w=0 l=0 c=$c tstop=100e-9 rise=$&trise fall=$&tfall t90=$t90"
  else
    echo "TRAN cell=plain w=0 l=0 c=$c tstop=100e-9 rise=failed fall=failed t90=failed"
  end
  destroy all
end
echo "DONE"
.endc
.end
