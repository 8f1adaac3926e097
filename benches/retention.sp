Retention of a stored 0 and 1 through 2 s asleep behind the header

* Sequence times
* The sleep is the longest count, 0xFFFF lfo_clk cycles. RESTORE rises a
* fixed 20 ns after SLEEP falls, more than ten times the header's wake time.
.param lfo_period=30.5176u lfo_cycles=65535
.param write_at=4n hold_at=10n save_at=14n sleep_at=24n
.param wake_at={sleep_at + lfo_cycles * lfo_period}
.param restore_at={wake_at + 20n} read_at={restore_at + 14n}
.param stop_at={read_at + 2n}
.param pulse=4n edge=50p
.csparam write_at={write_at}
.csparam save_at={save_at}
.csparam sleep_at={sleep_at}
.csparam wake_at={wake_at}
.csparam restore_at={restore_at}
.csparam read_at={read_at}

* Headers, chained
XH1 sleep ack1 vddc 0 0 vddc vpwr uvhold_sc__header_34
XH2 ack1 ack2 vddc 0 0 vddc vpwr uvhold_sc__header_34

* Clock path with its hold
XGATE bus_clk vpwr 0 0 vddc vpwr gclk sky130_fd_sc_hd__dlclkp_1
XINV gclk 0 0 vddc vpwr gclk_n sky130_fd_sc_hd__inv_1
XHOLD gclk_n clk_hold 0 0 vddc vpwr clk_held sky130_fd_sc_hd__nor2_1
XBUF clk_held 0 0 vddc vpwr clk sky130_fd_sc_hd__buf_2

* Data drivers on the switched supply
XD0 d0_in 0 0 vddc vpwr d0 sky130_fd_sc_hd__buf_1
XD1 d1_in 0 0 vddc vpwr d1 sky130_fd_sc_hd__buf_1

* Register, a 0 in the even flip-flops and a 1 in the odd ones
XR0 clk d0 q0 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR1 clk d1 q1 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR2 clk d0 q2 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR3 clk d1 q3 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR4 clk d0 q4 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR5 clk d1 q5 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR6 clk d0 q6 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR7 clk d1 q7 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR8 clk d0 q8 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR9 clk d1 q9 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR10 clk d0 q10 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR11 clk d1 q11 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR12 clk d0 q12 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR13 clk d1 q13 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR14 clk d0 q14 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1
XR15 clk d1 q15 restore save vddc 0 0 vddc vpwr uvhold_sc__retention_dff_1

* Port loads, 5 fF on each Q
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f
CQ8 q8 0 5f
CQ9 q9 0 5f
CQ10 q10 0 5f
CQ11 q11 0 5f
CQ12 q12 0 5f
CQ13 q13 0 5f
CQ14 q14 0 5f
CQ15 q15 0 5f

* Supply and sequence
* The run starts awake. One bus_clk pulse stores D, clk_hold then keeps CLK
* low to the end, SAVE pulses, and SLEEP is high from sleep_at to wake_at.
VDDC vddc 0 {vdd}
VD0 d0_in 0 0
VD1 d1_in 0 {vdd}
VCLK bus_clk 0 pwl(0 0 {write_at} 0 {write_at + edge} {vdd} {write_at + pulse} {vdd} {write_at + pulse + edge} 0)
VHOLD clk_hold 0 pwl(0 0 {hold_at} 0 {hold_at + edge} {vdd})
VSAVE save 0 pwl(0 0 {save_at} 0 {save_at + edge} {vdd} {save_at + pulse} {vdd} {save_at + pulse + edge} 0)
VSLEEP sleep 0 pwl(0 0 {sleep_at} 0 {sleep_at + edge} {vdd} {wake_at} {vdd} {wake_at + edge} 0)
VRESTORE restore 0 pwl(0 0 {restore_at} 0 {restore_at + edge} {vdd} {restore_at + pulse} {vdd} {restore_at + pulse + edge} 0)

* Step cap
* The control section fills this source with points in the awake windows
* and after SLEEP rises. ngspice never steps past a breakpoint, so points
* 0.95 caps apart keep every step within its cap. Points 1.8 caps apart
* relied on ngspice starting small after each breakpoint, and two of 30
* mismatch samples at tt took a whole 90 ps spacing in the restore window.
VGRID grid 0 pwl(0 0 1 0)

* Use Gear integration as the header bench does, and KLU, because Sparse 1.3
* takes about six times as long to factor the extracted netlists.
.option method=gear klu
.param sleep_step=0.5m
.csparam sleep_step={sleep_step}
.tran 50p {stop_at} 0 {sleep_step}

.control
* Caps of the windows and of the sleep
* sleep_step, the run's maximum step, scales every cap, so that a copy at
* 0.25 ms shows whether the figures depend on the schedule. Change it in
* the deck, because signoff's --at does not override a .param that the
* deck sets. After the collapse window the cap is growth times the time
* since SLEEP rose, up to sleep_step. Keep sleep_step at 0.5 ms or less,
* because at 10 ms ngspice stepped over grid points 1.8 caps apart.
let step_scale = sleep_step / 0.5e-3
let growth = 0.1 * step_scale

* Capped windows: opening, span and largest step
* The windows take in the write, the save, the collapse of VPWR, the wake
* and the restore. The wake window is capped at 10 ps, because the lowest
* VPWR of the run is a dip of a few hundred picoseconds there, as SLEEP_ACK
* falls and couples into VPWR through the fingers' gates.
let opens = vector(5)
let spans = vector(5)
let caps = vector(5) * 0 + 50e-12 * step_scale
let opens[0] = write_at - 0.5e-9
let spans[0] = 3e-9
let opens[1] = save_at - 0.5e-9
let spans[1] = 5.5e-9
let opens[2] = sleep_at - 0.5e-9
let spans[2] = 12.5e-9
let opens[3] = wake_at - 0.5e-9
let spans[3] = 4.5e-9
let caps[3] = 10e-12 * step_scale
let opens[4] = restore_at - 0.5e-9
let spans[4] = 5.5e-9

* Fill the step cap
let spacings = 0.95 * caps
let counts = floor(spans / spacings) + 1
let spans = (counts - 1) * spacings

* Stage the cap after SLEEP rises
* Keep each step of the sleep within growth times the time since SLEEP
* rose, up to sleep_step. The dead VPWR domain drifts with the logarithm
* of that time. Left free, the step reached 0.3 ms by 0.65 ms into the
* sleep, the next one failed to converge three times, and the retry kept
* six balloons in their other state, since a flip moves less charge than
* the truncation check's floor.
let stage_from = opens[2] + spans[2] - sleep_at
let stage_ratio = 1 + 0.95 * growth
let stage_count = floor(ln(sleep_step / (growth * stage_from)) / ln(stage_ratio)) + 1
let stage_to = stage_from * exp(stage_count * ln(stage_ratio))
if sleep_at + stage_to >= opens[3]
  echo "Error: retention: the sleep ends before the staged cap reaches the sleep step"
  quit 1
end

* Fill the awake windows and the stage in time order
let grid = vector(2 * (mean(counts) * length(counts) + stage_count)) * 0
let at = 0
let w = 0
while w < length(opens)
  let n = 0
  while n < counts[w]
    let grid[at] = opens[w] + n * spacings[w]
    let at = at + 2
    let n = n + 1
  end
  if w = 2
    let n = 1
    while n <= stage_count
      let grid[at] = sleep_at + stage_from * exp(n * ln(stage_ratio))
      let at = at + 2
      let n = n + 1
    end
  end
  let w = w + 1
end
alter @vgrid[pwl] = grid

run

* Check the steps in the capped windows
let count = length(time)
let step = time[1,count-1] - time[0,count-2]
let starts = time[0,count-2]
let ends = time[1,count-1]
let capped = 0
let w = 0
while w < length(opens)
  let inside = (ends gt opens[w] + 1e-15) * (starts lt opens[w] + spans[w] - 1e-15)
  let capped = capped + mean(inside) * length(inside)
  let largest = vecmax(step * inside)
  if largest > caps[w] * 1.001
    let opening = opens[w]
    echo "Error: retention: a step of $&largest s in the window from $&opening s exceeds its cap"
    quit 1
  end
  let w = w + 1
end

* Check the steps of the sleep
* A step that starts in the stage stays within growth times the time
* since SLEEP rose, and every later step of the sleep within sleep_step.
let elapsed = starts - sleep_at
let staged = (elapsed ge stage_from - 1e-15) * (elapsed lt stage_to)
let later = (elapsed ge stage_to) * (starts lt opens[3])
let allowed = growth * elapsed * staged + sleep_step * later + (1 - staged - later)
let largest = vecmax(step * (staged + later) / allowed)
if largest > 1.001
  echo "Error: retention: a step in the sleep exceeds its cap by a factor of $&largest"
  quit 1
end
let in_stage = mean(staged) * length(staged)
echo "retention: $&count time points, $&capped of them in the capped windows and $&in_stage in the stage"

* Mark the sequence
let supply = v(vddc)[0]
let stored = (time ge write_at + 6e-9) * (time le save_at)
let asleep = (time ge sleep_at) * (time le restore_at)
let restored = (time ge read_at - 1e-12)
if vecmax(stored) = 0 or vecmax(asleep) = 0 or vecmax(restored) = 0
  echo "Error: retention: a window of the sequence holds no time points"
  quit 1
end

* Combine the flip-flops
* margin is the distance of each balloon net from the rail opposite to the
* level it holds, the lowest over all 16 flip-flops. A balloon net that
* cannot be read leaves held at -big, which stops the run.
let big = 10 * supply
let q0_high = 0 * time - big
let q1_low = 0 * time + big
let margin = 0 * time + big
foreach k 0 2 4 6 8 10 12 14
  let q0_high = q0_high + (v(q$k) - q0_high) * (v(q$k) gt q0_high)
end
foreach k 1 3 5 7 9 11 13 15
  let q1_low = q1_low - (q1_low - v(q$k)) * (v(q$k) lt q1_low)
end
foreach net xr0.balloon xr2.balloon xr4.balloon xr6.balloon xr8.balloon
+ xr10.balloon xr12.balloon xr14.balloon xr1.balloon_n xr3.balloon_n
+ xr5.balloon_n xr7.balloon_n xr9.balloon_n xr11.balloon_n xr13.balloon_n
+ xr15.balloon_n
  let held = 0 * time - big
  let held = v(vddc) - v($net)
  if vecmin(held) < -supply
    echo "Error: retention: $net could not be read"
    quit 1
  end
  let margin = margin - (margin - held) * (held lt margin)
end
foreach net xr0.balloon_n xr2.balloon_n xr4.balloon_n xr6.balloon_n
+ xr8.balloon_n xr10.balloon_n xr12.balloon_n xr14.balloon_n xr1.balloon
+ xr3.balloon xr5.balloon xr7.balloon xr9.balloon xr11.balloon xr13.balloon
+ xr15.balloon
  let held = 0 * time - big
  let held = v($net)
  if vecmin(held) < -supply
    echo "Error: retention: $net could not be read"
    quit 1
  end
  let margin = margin - (margin - held) * (held lt margin)
end

* Check the stored values before the save
let q0_stored = vecmax(q0_high * stored - big * (1 - stored)) / supply
let q1_stored = vecmin(q1_low * stored + big * (1 - stored)) / supply
if q0_stored > 0.1 or q1_stored < 0.9
  echo "Error: retention: Q does not hold the stored 0 and 1 before the save"
  quit 1
end

* Measure the sleep and the restore
* The balloon margin runs from SLEEP rising to RESTORE rising, so it takes in
* the collapse of VPWR and its return as well as the sleep.
let q0_restored = vecmax(q0_high * restored - big * (1 - restored)) / supply
let q1_restored = vecmin(q1_low * restored + big * (1 - restored)) / supply
let balloon_margin = vecmin(margin * asleep + big * (1 - asleep)) / supply
let vpwr_min = vecmin(v(vpwr)) / supply
let last_asleep = vecmax(time * (time le wake_at))
let at_end = time eq last_asleep
let vpwr_asleep = vecmax(v(vpwr) * at_end - big * (1 - at_end)) / supply

* Measure the wake time
* meas rounds the times it returns, so the wake time is taken as one
* interval rather than as the difference of two times near 2 s.
let half = supply / 2
let awake = 0.9 * supply
let wake_time = -1
meas tran wake_time trig v(sleep) val=$&half fall=1 targ v(vpwr) val=$&awake rise=1 td=$&sleep_at
if wake_time < 0
  echo "Error: retention: VPWR did not return after the sleep"
  quit 1
end
if wake_time > restore_at - wake_at
  echo "Error: retention: VPWR reaches 90% only after RESTORE rises"
  quit 1
end
let wake_ns = wake_time * 1e9

print q0_restored q1_restored vpwr_asleep vpwr_min balloon_margin q0_stored q1_stored wake_ns
.endc
.end
