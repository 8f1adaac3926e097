Clock load and energy against the kit flip-flop

.option gmin=1e-18

* Supplies, one set a cell
* Our cell's VPB is on VDDC, as in the block, so the n-well's charge
* counts with VDDC.
VPWR_LOW vpwr_low 0 {vdd}
VDDC_LOW vddc_low 0 {vdd}
VPWR_HIGH vpwr_high 0 {vdd}
VDDC_HIGH vddc_high 0 {vdd}
VKIT_LOW kit_low 0 {vdd}
VKIT_HIGH kit_high 0 {vdd}

* Held inputs
* D high and the kit's RESET_B come from a source of their own, so the
* charge that couples into them stays out of the cells' supply figures.
VHIGH high 0 {vdd}

* Clock sources, one a cell
* The control section replaces these pulses before each transient.
VCLK_LOW clk_low 0 dc 0 ac 1 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
VCLK_HIGH clk_high 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
VCLK_KIT_LOW clk_kit_low 0 dc 0 ac 1 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
VCLK_KIT_HIGH clk_kit_high 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)

* Flip-flops with D low and D high
XLOW clk_low 0 q_low 0 0 vddc_low 0 0 vddc_low vpwr_low uvhold_sc__retention_dff_1
XHIGH clk_high high q_high 0 0 vddc_high 0 0 vddc_high vpwr_high uvhold_sc__retention_dff_1
XKIT_LOW clk_kit_low 0 high 0 0 kit_low kit_low q_kit_low sky130_fd_sc_hd__dfrtp_1
XKIT_HIGH clk_kit_high high high 0 0 kit_high kit_high q_kit_high sky130_fd_sc_hd__dfrtp_1

.control
* Clock timing and test frequency
* Each run clocks one settling cycle and then the counted cycles. A cycle
* is counted from the middle of CLK low, so it holds one rising and one
* falling edge with the cell quiet at both ends.
let slew = 100e-12
let short_period = 4e-9
let short_cycles = 4
let long_period = 8e-9
let long_cycles = 2
let frequency = 100e6

* Measure small-signal, CLK low
op
let supply = v(vpwr_low)
if supply <= 0
  echo "Error: clock_load: the supply is not positive"
  quit 1
end
set supply = "$&supply"
ac lin 1 $&frequency $&frequency
let cap_low = -imag(i(vclk_low)) / (2 * pi * frequency)
let kit_cap_low = -imag(i(vclk_kit_low)) / (2 * pi * frequency)
set cap_low = "$&cap_low"
set kit_cap_low = "$&kit_cap_low"
echo "clock_load: CLK low, small-signal capacitance $cap_low F, kit $kit_cap_low F"

* Measure small-signal, CLK high
alter vclk_low dc = $supply
alter vclk_kit_low dc = $supply
op
ac lin 1 $&frequency $&frequency
let cap_high = -imag(i(vclk_low)) / (2 * pi * frequency)
let kit_cap_high = -imag(i(vclk_kit_low)) / (2 * pi * frequency)
echo "clock_load: CLK high, small-signal capacitance $&cap_high F, kit $&kit_cap_high F"
alter vclk_low dc = 0
alter vclk_kit_low dc = 0

* Average the two states
* Both methods weigh the same gates and wires, but the small signal reads
* less. Over a full swing the CLK inverter's output moves the other way, so
* its gate-drain overlap, and in an extracted cell the wire coupling from
* CLK to that output, take charge for twice the swing, and the channel of
* each device forms or vanishes. At a rail each overlap counts once and
* only one channel is there. Each part of the load reads at least half as
* much in small signal, so the small-signal figure lies between one half
* and all of the charge over swing. It is 0.84 to 0.86 of it on the
* schematics and 0.79 to 0.81 on the extracted cells, at both corners.
let clk_cap_second_ff = ($cap_low + cap_high) / 2 * 1e15
let kit_clk_cap_second_ff = ($kit_cap_low + kit_cap_high) / 2 * 1e15
if clk_cap_second_ff <= 0 or kit_clk_cap_second_ff <= 0
  echo "Error: clock_load: a small-signal CLK capacitance is not positive"
  quit 1
end
set clk_cap_second_ff = "$&clk_cap_second_ff"
set kit_clk_cap_second_ff = "$&kit_clk_cap_second_ff"

* Clock at the short period
let start = 1.25 * short_period
let stop = start + short_cycles * short_period
let width = short_period / 2 - slew
set period = "$&short_period"
set cycles = "$&short_cycles"
set start = "$&start"
set stop = "$&stop"
set width = "$&width"
set slew = "$&slew"

* Set the four pulses
* Keep the braces in @vclk_{$cell}, because ngspice reads $cell[pulse] as
* an index into the variable and the alter then changes nothing, silently.
foreach cell low high kit_low kit_high
  alter @vclk_{$cell}[pulse] = [ 0 $supply $width $slew $slew $width $period ]
end

* Run the settling and the counted cycles
tran 2p $stop 0 10p
let points = length(time)
echo "clock_load: $&points time points at the $period s period"

* Check each CLK period
* Every measure's result is preset to a failing value first, because a
* measure that finds nothing leaves its vector unset and the check after it
* would read as passed.
let half = $supply / 2
foreach cell low high kit_low kit_high
  let first_rise = -1
  let second_rise = -1
  meas tran first_rise when v(clk_$cell)=$&half rise=1
  meas tran second_rise when v(clk_$cell)=$&half rise=2
  if abs(second_rise - first_rise - $period) > 0.01 * $period
    echo "Error: clock_load: $cell, CLK does not run at the $period s period"
    quit 1
  end
end

* Check that Q holds D
let q_low_max = 2 * $supply
let q_kit_low_max = 2 * $supply
let q_high_min = -$supply
let q_kit_high_min = -$supply
meas tran q_low_max max v(q_low) from=$start to=$stop
meas tran q_kit_low_max max v(q_kit_low) from=$start to=$stop
meas tran q_high_min min v(q_high) from=$start to=$stop
meas tran q_kit_high_min min v(q_kit_high) from=$start to=$stop
if q_low_max > 0.1 * $supply or q_kit_low_max > 0.1 * $supply
  echo "Error: clock_load: Q of a cell with D low rises above 10% of the supply"
  quit 1
end
if q_high_min < 0.9 * $supply or q_kit_high_min < 0.9 * $supply
  echo "Error: clock_load: Q of a cell with D high falls below 90% of the supply"
  quit 1
end

* Split rising and falling halves
let phase = time / $period - floor(time / $period)
let rising = (phase ge 0.25) * (phase lt 0.75)
let falling = 1 - rising

* Sum the CLK charge of each edge
* Charge that one edge does not return to the other has leaked through
* CLK, so more than 2% between them fails the run.
foreach cell low high kit_low kit_high
  let rise_current = -i(vclk_$cell) * rising
  let fall_current = i(vclk_$cell) * falling
  let rise_charge = 0
  let fall_charge = 0
  meas tran rise_charge integ rise_current from=$start to=$stop
  meas tran fall_charge integ fall_current from=$start to=$stop
  let rise_ff = rise_charge / $cycles / $supply * 1e15
  let fall_ff = fall_charge / $cycles / $supply * 1e15
  echo "clock_load: $cell, CLK charge over swing $&rise_ff fF rising, $&fall_ff fF falling"
  if rise_ff <= 0 or fall_ff <= 0
    echo "Error: clock_load: $cell, a CLK edge's charge is not positive"
    quit 1
  end
  if abs(rise_ff - fall_ff) > 0.02 * (rise_ff + fall_ff) / 2
    echo "Error: clock_load: $cell, the CLK charges of the two edges differ by more than 2%"
    quit 1
  end
  let cap_$cell = (rise_ff + fall_ff) / 2
end

* Sum the supply energy a cycle
* Nothing is subtracted, so the cycle's leakage is included. The energy
* that the CLK sources deliver is not.
let power_low = -(v(vpwr_low) * i(vpwr_low) + v(vddc_low) * i(vddc_low))
let power_high = -(v(vpwr_high) * i(vpwr_high) + v(vddc_high) * i(vddc_high))
let power_kit_low = -v(kit_low) * i(vkit_low)
let power_kit_high = -v(kit_high) * i(vkit_high)
foreach cell low high kit_low kit_high
  let energy = 0
  meas tran energy integ power_$cell from=$start to=$stop
  let energy_$cell = energy / $cycles * 1e15
  if energy_$cell <= 0
    echo "Error: clock_load: $cell, the energy a cycle is not positive"
    quit 1
  end
end

* Print the short run's figures
* The capacitances are the mean of the rising and the falling edge, with
* D low. D moves our cell's energy by 3 to 5%, so the energy is printed
* with D low and, as d1, with D high.
let clk_cap_ff = cap_low
let kit_clk_cap_ff = cap_kit_low
let clk_cap_ratio = clk_cap_ff / kit_clk_cap_ff
let energy_per_cycle_fj = energy_low
let kit_energy_per_cycle_fj = energy_kit_low
let energy_per_cycle_d1_fj = energy_high
let kit_energy_per_cycle_d1_fj = energy_kit_high
let clk_cap_second_ff = $clk_cap_second_ff
let kit_clk_cap_second_ff = $kit_clk_cap_second_ff
let clk_cap_second_ratio = clk_cap_second_ff / clk_cap_ff
let kit_clk_cap_second_ratio = kit_clk_cap_second_ff / kit_clk_cap_ff
print clk_cap_ratio clk_cap_ff kit_clk_cap_ff
print clk_cap_second_ff kit_clk_cap_second_ff clk_cap_second_ratio kit_clk_cap_second_ratio
print energy_per_cycle_fj kit_energy_per_cycle_fj energy_per_cycle_d1_fj kit_energy_per_cycle_d1_fj
set energy_per_cycle_fj = "$&energy_per_cycle_fj"
set kit_energy_per_cycle_fj = "$&kit_energy_per_cycle_fj"

* Clock at the long period
* Here the energy a cycle is the mean supply current times the supply and
* the period. At half the frequency it stays the same but for the longer
* cycle's leakage, which adds under 1% at both corners.
let start = 1.25 * long_period
let stop = start + long_cycles * long_period
let width = long_period / 2 - slew
set period = "$&long_period"
set start = "$&start"
set stop = "$&stop"
set width = "$&width"

* Set the four pulses again
foreach cell low high kit_low kit_high
  alter @vclk_{$cell}[pulse] = [ 0 $supply $width $slew $slew $width $period ]
end

* Run the settling and the counted cycles
tran 2p $stop 0 10p
let points = length(time)
echo "clock_load: $&points time points at the $period s period"

* Check each CLK period
let half = $supply / 2
foreach cell low high kit_low kit_high
  let first_rise = -1
  let second_rise = -1
  meas tran first_rise when v(clk_$cell)=$&half rise=1
  meas tran second_rise when v(clk_$cell)=$&half rise=2
  if abs(second_rise - first_rise - $period) > 0.01 * $period
    echo "Error: clock_load: $cell, CLK does not run at the $period s period"
    quit 1
  end
end

* Check Q again
let q_low_max = 2 * $supply
let q_kit_low_max = 2 * $supply
meas tran q_low_max max v(q_low) from=$start to=$stop
meas tran q_kit_low_max max v(q_kit_low) from=$start to=$stop
if q_low_max > 0.1 * $supply or q_kit_low_max > 0.1 * $supply
  echo "Error: clock_load: Q of a cell with D low rises above 10% of the supply"
  quit 1
end

* Take the mean supply current
let current_low = -(i(vpwr_low) + i(vddc_low))
let current_kit_low = -i(vkit_low)
let mean_low = 0
let mean_kit_low = 0
meas tran mean_low avg current_low from=$start to=$stop
meas tran mean_kit_low avg current_kit_low from=$start to=$stop
if mean_low <= 0 or mean_kit_low <= 0
  echo "Error: clock_load: a mean supply current at the $period s period is not positive"
  quit 1
end
let energy_second_fj = mean_low * $supply * $period * 1e15
let kit_energy_second_fj = mean_kit_low * $supply * $period * 1e15
let energy_second_ratio = energy_second_fj / $energy_per_cycle_fj
let kit_energy_second_ratio = kit_energy_second_fj / $kit_energy_per_cycle_fj
print energy_second_fj kit_energy_second_fj energy_second_ratio kit_energy_second_ratio
.endc
.end
