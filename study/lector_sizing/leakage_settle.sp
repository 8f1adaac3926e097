LECTOR inverter leakage after a long settle

* Corner and options
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-18

* Cell as exported from its schematic, run from build/study/lector_sizing/settle
.include ../../../../cells/uvhold_sc__lector_inv_1/uvhold_sc__lector_inv_1.spice

* Bench: A switches once at 1 ns, then the cell settles for 200 ms
VDDC vddc 0 1.8
VIN in 0 dc 0 pwl(0 0 1n 0 1.1n 1.8)
XDUT in vddc 0 0 vddc vddc y uvhold_sc__lector_inv_1
CLOAD y 0 20f

.control
set num_threads=1

* Measure leakage with A high at the operating point
alter vin dc = 1.8
op
let op_high = -i(vddc)
set op_value = "$&op_high"
echo "leakage_settle: operating point, A high: $op_value A"

* Settle after A rises, with the step capped at 100 us, since larger steps drift
tran 1n 200m 0 100u
meas tran tran_high avg i(vddc) from=190m to=200m
let tran_high = -tran_high
echo "leakage_settle: 190 to 200 ms after A rises: $&tran_high A"

* Compare the two methods
let ratio = tran_high / $op_value
echo "leakage_settle: settled over operating point: $&ratio"
if ratio > 1.03 or ratio < 0.97
  echo "leakage_settle: the two methods differ by more than 3%"
  quit 1
end
quit 0
.endc
.end
