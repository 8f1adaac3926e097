Header droop, leakage, wake and discharge

* Rail ladder
* A segment is one eighth of the row on one met1 VPWR rail:
* rseg = rsheet * (lrow / nseg) / wrail, which is 2.096 ohm.
* Every cell taps the middle of its segment, so a segment is two halves.
.param rsheet=0.125 wrail=0.48 lrow=64.4 nseg=8
.param rseg={rsheet * (lrow / nseg) / wrail}
.param rhalf={rseg / 2}

R1a rail0 tap1 {rhalf}
R1b tap1 rail1 {rhalf}
R2a rail1 tap2 {rhalf}
R2b tap2 rail2 {rhalf}
R3a rail2 tap3 {rhalf}
R3b tap3 rail3 {rhalf}
R4a rail3 tap4 {rhalf}
R4b tap4 rail4 {rhalf}
R5a rail4 tap5 {rhalf}
R5b tap5 rail5 {rhalf}
R6a rail5 tap6 {rhalf}
R6b tap6 rail6 {rhalf}
R7a rail6 tap7 {rhalf}
R7b tap7 rail7 {rhalf}
R8a rail7 tap8 {rhalf}
R8b tap8 rail8 {rhalf}

* Headers at the VDDC straps, x = 16.1 and 48.3 um, chained, each fed
* through a sense source for its on-resistance
VS1 vddc vddc1 0
VS2 vddc vddc2 0
XH1 sleep ack1 vddc1 0 0 vddc rail2 uvhold_sc__header_34
XH2 ack1 ack2 vddc2 0 0 vddc rail6 uvhold_sc__header_34

* Clock path at the middle of the row, x = 32.2 um
XGATE bus_clk rail4 0 0 vddc rail4 gclk sky130_fd_sc_hd__dlclkp_1
XINV gclk 0 0 vddc rail4 gclk_n sky130_fd_sc_hd__inv_1
XHOLD gclk_n 0 0 0 vddc rail4 clk_held sky130_fd_sc_hd__nor2_1
XBUF clk_held 0 0 vddc rail4 clk sky130_fd_sc_hd__buf_2

* Register, two flip-flops at the middle of each segment
XR0 clk d tap1 0 0 vddc tap1 q0 sky130_fd_sc_hd__dfrtp_1
XR1 clk d tap1 0 0 vddc tap1 q1 sky130_fd_sc_hd__dfrtp_1
XR2 clk d tap2 0 0 vddc tap2 q2 sky130_fd_sc_hd__dfrtp_1
XR3 clk d tap2 0 0 vddc tap2 q3 sky130_fd_sc_hd__dfrtp_1
XR4 clk d tap3 0 0 vddc tap3 q4 sky130_fd_sc_hd__dfrtp_1
XR5 clk d tap3 0 0 vddc tap3 q5 sky130_fd_sc_hd__dfrtp_1
XR6 clk d tap4 0 0 vddc tap4 q6 sky130_fd_sc_hd__dfrtp_1
XR7 clk d tap4 0 0 vddc tap4 q7 sky130_fd_sc_hd__dfrtp_1
XR8 clk d tap5 0 0 vddc tap5 q8 sky130_fd_sc_hd__dfrtp_1
XR9 clk d tap5 0 0 vddc tap5 q9 sky130_fd_sc_hd__dfrtp_1
XR10 clk d tap6 0 0 vddc tap6 q10 sky130_fd_sc_hd__dfrtp_1
XR11 clk d tap6 0 0 vddc tap6 q11 sky130_fd_sc_hd__dfrtp_1
XR12 clk d tap7 0 0 vddc tap7 q12 sky130_fd_sc_hd__dfrtp_1
XR13 clk d tap7 0 0 vddc tap7 q13 sky130_fd_sc_hd__dfrtp_1
XR14 clk d tap8 0 0 vddc tap8 q14 sky130_fd_sc_hd__dfrtp_1
XR15 clk d tap8 0 0 vddc tap8 q15 sky130_fd_sc_hd__dfrtp_1

* Port loads
CQ0 q0 0 30f
CQ1 q1 0 30f
CQ2 q2 0 30f
CQ3 q3 0 30f
CQ4 q4 0 30f
CQ5 q5 0 30f
CQ6 q6 0 30f
CQ7 q7 0 30f
CQ8 q8 0 30f
CQ9 q9 0 30f
CQ10 q10 0 30f
CQ11 q11 0 30f
CQ12 q12 0 30f
CQ13 q13 0 30f
CQ14 q14 0 30f
CQ15 q15 0 30f

* Supply and sequence
* SLEEP falls at 2 ns. bus_clk gives three 50 MHz pulses, rising at 10, 30
* and 50 ns, then stops low before SLEEP rises at 65 ns. The edge at 10 ns
* loads 0xFFFF, the edge at 30 ns writes 0x0000 and the edge at 50 ns writes
* 0xFFFF, with D moved on the falling edges between them.
VDDC vddc 0 {vdd}
VSLEEP sleep 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 65n 0 65.05n {vdd})
VCLK bus_clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n 3)
VD d 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 40n 0 40.05n {vdd})

* Step cap
* The control section fills this source with points around the wake, write
* and discharge edges. ngspice starts the first step after a breakpoint at a
* tenth of the spacing or less and at most doubles each step, so points 1.8
* caps apart keep every step between them within the cap. The steps taken
* are checked after the run. Halving every cap moved droop_mv by under 0.1%.
VGRID grid 0 pwl(0 0 1 0)

* Use Gear integration, because the trapezoidal rule rings on VPWR by a few
* millivolts once the step grows to nanoseconds.
.option method=gear

.control
* Capped windows: opening, span and largest step
compose opens values 2e-9 29.9e-9 49.9e-9 65e-9
compose spans values 2e-9 1.6e-9 1.6e-9 20e-9
compose caps values 10e-12 10e-12 10e-12 100e-12
set write_start = 29.9e-9
set write_end = 51.5e-9
set first_edge = 9.9e-9

* Measure the off current at the operating point, asleep
op
let off_current = -i(vddc) * 1e9
if off_current <= 0
  echo "Error: header: the VDDC current asleep is not positive"
  quit 1
end
set off_current = "$&off_current"

* Fill the step cap
let spacings = 1.8 * caps
let counts = floor(spans / spacings + 0.5) + 1
let grid = vector(2 * mean(counts) * length(counts)) * 0
let at = 0
let w = 0
while w < length(opens)
  let n = 0
  while n < counts[w]
    let grid[at] = opens[w] + n * spacings[w]
    let at = at + 2
    let n = n + 1
  end
  let w = w + 1
end
alter @vgrid[pwl] = grid

tran 50p 120n 0 2n

* Check the steps in the capped windows
let count = length(time)
let step = time[1,count-1] - time[0,count-2]
let ends = time[1,count-1]
let w = 0
while w < length(opens)
  let inside = (ends gt opens[w] + 1e-15) * (ends le opens[w] + spans[w])
  let largest = vecmax(step * inside)
  if largest > caps[w] * 1.001
    echo "Error: header: a step of $&largest s in the window from $&opens[w] s exceeds its cap"
    quit 1
  end
  let w = w + 1
end
echo "header: $&count time points"

* Combine the cells' rail taps
let lowest = v(tap1)
let highest = v(tap1)
foreach node v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(rail4)
  let lowest = lowest - (lowest - $node) * ($node lt lowest)
  let highest = highest + ($node - highest) * ($node gt highest)
end
let supply = v(vddc)[0]
let half = supply / 2
let awake = 0.9 * supply
let discharged = 0.05 * supply
let drop = v(vddc) - lowest
let vddc_current = -i(vddc)

* Measure the sequence
meas tran sleep_fall when v(sleep)=$&half fall=1
meas tran sleep_rise when v(sleep)=$&half rise=1
meas tran awake_at when lowest=$&awake rise=1 td=$&sleep_fall
meas tran discharged_at when highest=$&discharged fall=1 td=$&sleep_rise
meas tran inrush max vddc_current from=$&sleep_fall to=$first_edge
meas tran droop max drop from=$write_start to=$write_end

* Check that VPWR is up before the first edge and settled before the writes
meas tran settle_drop find drop at=$write_start
if awake_at > $first_edge
  echo "Error: header: VPWR reaches 90% only after the first bus_clk edge"
  quit 1
end
if settle_drop > 1e-3
  echo "Error: header: VPWR is more than 1 mV below VDDC when the writes start"
  quit 1
end

* Measure the first header's resistance at its peak current in the writes
let header_current = i(vs1)
let header_drop = v(vddc) - v(rail2)
meas tran peak_current max header_current from=$write_start to=$write_end
meas tran peak_time max_at header_current from=$write_start to=$write_end
meas tran peak_drop find header_drop at=$&peak_time
if peak_current <= 0
  echo "Error: header: the first header's peak current is not positive"
  quit 1
end

let off_leakage_na = $off_current
let droop_mv = droop * 1e3
let wake_ns = (awake_at - sleep_fall) * 1e9
let inrush_ma = inrush * 1e3
let discharge_us = (discharged_at - sleep_rise) * 1e6
let ron_ohm = peak_drop / peak_current
let header_peak_ma = peak_current * 1e3
print droop_mv off_leakage_na wake_ns inrush_ma discharge_us ron_ohm header_peak_ma
wrdata waves.txt v(sleep) lowest highest vddc_current drop
.endc
.end
