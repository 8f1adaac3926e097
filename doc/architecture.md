# uvhold architecture

uvhold is a SKY130 standard-cell library for the sleep controller of a battery sensor node, and the controller block that proves it. The controller is always on. It counts ticks of the low-frequency oscillator while the rest of the node sleeps, keeps a 16-bit compare value through power-down, and drives the header switch that cuts the sleep domain. You build every cell from source: an xschem schematic, a Magic layout painted by Tcl procedures, views written from those two, and Liberty from the project's own ngspice runs on the extracted netlist. The command `signoff` judges the result.

## Supplies and domains

Three supplies reach every cell.

| Net | Where it runs | What it feeds |
|---|---|---|
| VPWR | met1 rail at the top of the cell, shared with the flipped row above | switched domain (the compare register and its write logic) |
| VGND | met1 rail at the bottom of the cell | every cell |
| VDDC | one met2 track inside the cell, parallel to the rails | always-on domain, the balloon latches and the header sources |

The met1 rails never carry VDDC. In the block, header switches connect VDDC to VPWR. The n-well of every cell is tied to VDDC by the tap cells, so a switched PMOS sees VDDC on its body and VPWR at or below it on its source, which keeps every source-body junction reverse-biased when VPWR collapses. The substrate and p-wells are tied to VGND. VPB and VNB are explicit pins of every cell (schematic port, LEF pin on nwell and pwell as the kit does, Liberty pg_pin), and the block connects VPB to VDDC and VNB to VGND.

A cell's domain is a property of its master: always-on cells connect their PMOS sources to VDDC and leave the VPWR rail unused. Liberty follows the kit's convention for its keep-alive cells: VPWR is `primary_power`, VDDC is `backup_power`, and each pin of an always-on cell names VDDC as its `related_power_pin`. The retention flip-flop names VPWR for D, CLK and Q and VDDC for SAVE and RESTORE.

There is one supply voltage, so no level shifters are needed. Every signal that goes from the switched domain into an always-on cell passes an isolation gate, a LECTOR NOR2 whose other input is the isolation enable, because a powered-down driver floats and would leave a crowbar current in the always-on gate. The NOR2 clamps to 0 through its pull-down, which is fast, where a clamp to 1 would wait on the slow LECTOR pull-up.

VPWR must really fall in sleep. With the n-wells on VDDC the switched domain leaks only picoamperes, less than the off header leaks into VPWR, so a floating VPWR settles at 0.2 to 0.8 of VDDC. The header cell therefore also holds an active-discharge nfet from VPWR to VGND whose gate is SLEEP, which holds VPWR at ground while the domain sleeps.

## Template

The template is one Tcl file, `tech/template.tcl`, read by every layout script, the LEF writer, the block flow and the tests. It holds the following values, and the well, implant and tap values that you choose and record there.

| Item | Value |
|---|---|
| Site | `uvhold_site`, 0.46 x 4.08 um, CLASS CORE, SYMMETRY Y |
| Horizontal tracks | 12, pitch 0.34 um, first centre at 0.17 um |
| Vertical tracks | pitch 0.46 um, first centre at 0.23 um |
| Rails | met1, 0.48 um wide, centred on the cell's top and bottom edges, with li1 and mcon below as in the kit's cells |
| VDDC track | met2, one horizontal stripe at a fixed height inside the n-well half, full cell width, landing pads on met1 kept clear of the VPWR rail by the met1 spacing rule |
| Pins | li1, centred on track crossings |
| N-well, implants | one n-well edge and one nsdm/psdm edge at fixed heights in every cell, so wells and implants merge across abutted cells and across the shared VPWR rail |
| Taps | separate cells, `uvhold_sc__tap_1`, at a pitch that puts every device within the kit's latch-up distance (signoff holds 15 um) |
| Double site | `uvhold_site_2x`, 0.46 x 8.16 um, an R0 row under a flipped one, for the header only |

Every cell, fill and tap included, carries both rails, the VDDC track and the two well edges across its full width, so a row of abutted cells has continuous rails, a continuous VDDC stripe and continuous wells.

## Cells

Names follow the kit's pattern, `uvhold_sc__FUNCTION_DRIVE`. Each cell lives in `cells/NAME/` with its schematic (`NAME.sch` and `NAME.sym`), the exported netlist (`NAME.spice`), the layout script (`NAME.tcl`), the Verilog model (`NAME.v`) and the datasheet (`NAME.md`). LEF goes to `lef/NAME.lef`. Liberty for the whole library goes to `lib/uvhold_sc__CORNER.lib`.

| Cell | Domain | Devices | Purpose |
|---|---|---|---|
| tap_1 | both | ntap to VDDC, ptap to VGND | well ties |
| fill_1, fill_2, fill_4, fill_8 | none | none | row fill |
| tie_1 | always-on | pfet_01v8_hvt, nfet_01v8 | HI and LO outputs |
| inv_1, buf_2, nand2_1, nor2_1 | switched | pfet_01v8_hvt, nfet_01v8 | switched-domain logic and the plain CMOS references of the LECTOR study |
| lector_inv_1, lector_nand2_1, lector_nor2_1 | always-on | pfet_01v8_hvt, nfet_01v8, LT1 pfet_01v8_hvt, LT2 nfet_01v8 at long L | low-leakage always-on logic and isolation |
| aon_clkbuf_1, aon_clkbuf_4 | always-on | pfet_01v8_hvt, nfet_01v8 | the oscillator clock tree and always-on buffering |
| aon_dfrtp_1 | always-on | pfet_01v8_hvt, nfet_01v8 | counter and state-machine flip-flop with asynchronous reset |
| retention_dff_1 | switched, balloon on VDDC | pfet_01v8_hvt, nfet_01v8 | compare register |
| dfrtp_1 | switched | pfet_01v8_hvt, nfet_01v8 | bus_clk synchroniser of the clock stop request, with asynchronous reset |
| dlclkp_1 | switched | pfet_01v8_hvt, nfet_01v8 | latch-based gate of the register clock |
| header_N | VDDC to VPWR | pfet_01v8_hvt fingers, one nfet_01v8 discharge device | the power switch; N is its finger count |

A LECTOR gate places two cross-driven leakage-control transistors between its pull-up and pull-down networks. LT1 (pfet_01v8_hvt) sits between the pull-up network (node a) and the output, LT2 (nfet_01v8 at a longer L) between the output and the pull-down network (node b). The gate of LT1 is node b and the gate of LT2 is node a, so one of them is always near cut-off. The pull-up and pull-down networks use the same devices and sizes as the plain gate of the same function, which makes the plain gate a fair reference.

A LECTOR output falls within about a nanosecond, several times slower than the plain gate because LT2 is long and in series, and rises slowly. While it rises, node b follows it through LT2 only up to about VDD - Vtn(LT2), which leaves the hvt LT1 near its threshold, so the last part of the swing runs on subthreshold current. With kit inv_1 sizes and 5 fF the output reaches 50% in about 0.5 ns but 90% only after about 0.4 us at tt. The output still reaches the full rail, and the always-on logic runs at 32.768 kHz, so this is acceptable there, but it sets three rules. LECTOR outputs never drive a clock, reset, SAVE, RESTORE, SLEEP or the isolation enable, which come from flip-flops or aon_clkbuf cells. LECTOR cells get their logic step and max_transition from the tt 90% settling time at the largest load. The LT sizes (LT1 width, LT2 length) are chosen by measuring that settling time against leakage, and the study reports the choice.

The retention flip-flop is a master-slave flip-flop on VPWR with a balloon latch on VDDC. CLK drives one local inverter no larger than 0.42/0.64 um, whose output and a second inverter drive the master and slave gates and nothing else, so CLK's load stays below the kit dfrtp_1's. The master and slave hold through clocked feedback inverters, so no write is a ratioed fight. SAVE copies the slave into the balloon through a transmission gate while the balloon's own feedback is cut off. RESTORE drives the balloon value back into the slave through a second transmission gate while CLK is held low, and the slave's feedback inverter carries a series pair gated by RESTORE, so it lets go during the restore. The balloon's own inverters, SAVE and RESTORE buffers sit on VDDC. The cell has 42 transistors. The datasheet states that CLK must be low from SAVE until RESTORE has fallen. With SAVE and RESTORE low the balloon is isolated from the slave, so a collapsing VPWR cannot reach it. The flop has no reset, because the compare register is loaded by software before its first use and a reset would have to spare the balloon.

The header is drawn two rows high on `uvhold_site_2x`, as the kit draws its own double-height cells: VGND on both long edges, VPWR in the middle, and one n-well over the middle with a VDDC track on each side of the VPWR rail. It fills a double row, which OpenROAD's switch insertion needs (PDN-0223), and it meets the single rows as an R0 row under a flipped one. It holds pfet_01v8_hvt fingers with source on VDDC and drain on VPWR, each running through the whole n-well under the VPWR rail, and one nfet_01v8 from VPWR to VGND. Two inverters on VDDC buffer the SLEEP pin onto one net that drives every finger gate, the discharge device's gate and the acknowledge output, SLEEP_ACK, so headers can be chained. SLEEP high turns the fingers off and the discharge device on. VPWR and VPB are each one piece. The two VDDC tracks are joined by met2 inside the cell. VGND and VNB are in two pieces, one at each edge, which the rows join as they join every cell's rails. The finger count is one parameter of the layout script. The finger count and the number of instances are set by the droop row below, measured as a transient: at each bus_clk edge the switched domain draws a peak several times its 1 ns average, so a header sized from the average droops about three times the limit. The header's Liberty uses the switch form: VDDC is its `primary_power`, VPWR an `internal_power` pin with `switch_function` SLEEP and `pg_function` VDDC, and the cell is `dont_use` and `dont_touch`, because its SLEEP_ACK follows SLEEP and the resizer would otherwise take it for a buffer.

## The block

The sleep controller (`block/rtl/sleep_ctrl.v`) has the ports below.

| Port | Direction | Domain | Function |
|---|---|---|---|
| lfo_clk | in | always-on | low-frequency oscillator clock, 32.768 kHz |
| por_n | in | always-on | power-on reset, active low |
| bus_clk | in | switched | clock of the compare register write port. It either runs at 131 kHz (four times lfo_clk) to 50 MHz, or is stopped from before sleep_req rises until sleeping rises |
| cmp_we | in | switched | write enable of the compare register |
| cmp_wdata[15:0] | in | switched | compare value |
| sleep_req | in | switched | request to enter sleep, isolated and synchronised to lfo_clk inside the block. A request is taken only once the block has sampled sleep_req low after reset or after the last release of isolation, so one request gives one sleep however long software holds it. Software holds sleep_req high until sleeping rises. To make a new request, software holds sleep_req low for at least three lfo_clk periods (92 us), counted from the release of isolation or from por_n, and then raises it. A request made before the first write after por_n stays pending and is taken after that write |
| cmp_q[15:0] | out | switched | compare value read back, rated for 30 fF a bit |
| cmp_ready | out | switched | high while the register clock runs. A write is taken only on a bus_clk edge while cmp_ready is high, so after bus_clk restarts software waits for it, which takes up to three bus_clk edges |
| wake_irq | out | always-on | asserted for one lfo_clk cycle on wake-up |
| sleeping | out | always-on | high from isolation to release |

The state machine runs on lfo_clk in the always-on domain. sleep_req reaches it through its isolation gate and two aon_dfrtp_1. The isolation NOR2 takes sleep_req itself, so its output is the inverted request, and both its clamp and the synchronisers' reset value read as a request. The state machine arms after por_n rises, and again after each release of isolation, only once it has sampled a real low of sleep_req after that event. A low sampled before the release does not count, and a request is taken only while it is armed. A request is also refused until the compare register has been written once since por_n rose. The first completed write sets a switched dfrtp_1 that holds until the synchroniser's reset, and that flip-flop sets an always-on loaded flag through an isolation gate and two aon_dfrtp_1. The gate takes the flip-flop's inverted output, so its clamp reads as not written. Only por_n clears the loaded flag. Until it is set, the isolation gates between cmp_q and the counter stay closed, so the counter never sees the register's unwritten X. On a request the state machine first stops the register clock. The stop request crosses into bus_clk through two switched flip-flops (dfrtp_1). Their output, run, is the enable of a latch-based clock gate (dlclkp_1) that latches it while bus_clk is low, and it also gates cmp_we inside the bus_clk domain, so the register clock opens and closes only between pulses and the write enable changes only on bus_clk edges. A write is never clipped. run returns to lfo_clk through an isolation NOR2 and two aon_dfrtp_1 as the acknowledgement. The NOR2 takes run itself, so its clamp reads as running and can never acknowledge a stop. The state machine goes on after the acknowledgement, or after four lfo_clk cycles without one. Within the bus_clk range of the port table a running bus_clk passes the stop request in at most three of its edges (23 us at 131 kHz), so the acknowledgement arrives before the time-out ends, and the time-out is taken only when bus_clk is stopped and no write is in flight. It then raises clk_hold, an always-on signal that holds the register's CLK low through a switched nor2_1, so CLK is low from the moment VPWR returns, whatever state the clock gate powers up in. Only then does it load the down-counter from the compare register, which no longer changes, assert SAVE for one lfo_clk cycle, lower it, assert the isolation enable, and one cycle later raise SLEEP to open the headers, so SAVE and RESTORE are both low whenever SLEEP is high. It holds the synchroniser and the written flip-flop in reset while por_n is low and for two lfo_clk cycles after it rises, and again while asleep, so run and the written flag start low at power-up and whenever VPWR returns. Software waits for cmp_ready before its first write. The counter decrements once per lfo_clk cycle. At zero it lowers SLEEP, waits a fixed number of lfo_clk cycles for VPWR to settle, asserts RESTORE, lowers RESTORE, and one lfo_clk cycle later releases isolation, drops clk_hold and the synchroniser's reset, releases the stop request and pulses wake_irq. CLK may rise once when clk_hold drops, if bus_clk is high and the clock gate powered up open, but run is still low, so the register reloads its own value. run then rises on a bus_clk edge and the clock gate opens on a low phase. Because the register clock is held low through sleep, the master tracks D = Q before the clock resumes. The compare register keeps its value through every sleep, so software writes it once.

The planned floorplan has 16 rows of 140 sites (64.4 um), and met4 straps of VDDC and VGND at a 32.2 um pitch, the VDDC straps at x = 16.1 and 48.3 um. `initialize_floorplan` adds `uvhold_site_2x` rows over each pair of rows (`-additional_sites`), because the installed OpenROAD inserts switches only in rows of the switch cell's own site (PDN-0240 otherwise). Row 0 is R0, so every double row has VGND on its edges and a VPWR rail in the middle, as the header does. A header stands in every double row under each VDDC strap, 16 in the planned block, and each VPWR rail is fed by its own double row's two headers. The headers are placed by OpenROAD's own power-switch insertion rather than by hand: `set_voltage_domain` names VDDC as the power net and VPWR as the switched power net, `define_power_switch_cell` names header_N with its SLEEP control, SLEEP_ACK acknowledge, VPWR, VDDC and VGND pins, and `define_pdn_grid -power_switch_cell` inserts the headers with `-power_control_network DAISY`. The flow stops on PDN-0213, PDN-0223 or PDN-0240, because each means that straps or headers were silently dropped, and it checks that the number of headers equals the VDDC straps times the double rows. The daisy chain turns the headers on one after another, which limits the surge into the discharged domain at wake-up. The VDDC lines are drawn before pdngen, and `add_pdn_connect -layers {met2 met4}` drops the VDDC vias onto them. pdngen also straps VPWR on met4, because it will not leave the VPWR rails without a strap (PDN-0179), so the straps carry VDDC, VGND and VPWR, the VPWR rails are one net, and the header must never be placed on any rail but a VPWR rail.

Yosys maps the RTL onto uvhold cells only. The always-on part is mapped onto the always-on cells and the switched part onto the switched cells, by hierarchy, with the library's `dont_use` lists per module. OpenROAD floorplans the block with `uvhold_site` rows, inserts taps at the template's pitch, draws each row's VDDC line as special wiring over the cells' tracks, builds the grid and inserts the headers as above, connects the VDDC lines to the VDDC straps, places, builds the oscillator clock tree from aon_clkbuf cells and the bus clock tree from buf_2, fills every gap, routes, and writes the ODB, DEF and GDS. Fill goes in before global routing, because the router crosses rows on met2 in the gaps, and a fill cell placed there afterwards would short its VDDC stripe to that wire. A project check reads the routed netlist and fails if any always-on cell input comes from a switched cell or a switched-domain port other than through an isolation gate, or if a buffer of one domain was inserted on a net of the other.

OpenSTA reads both Liberty files with their pg_pin, voltage_map and related_power_pin entries. A test reads those entries back from OpenSTA and compares them with the schematic's supply ports. For the retention flip-flop, whose PMOS sit on both VDDC and VPWR, it judges each pin: an input must name the supply of the PMOS that it gates, reached through pass devices where it gates none, and an output the supply of the PMOS that drive it. Icarus runs the cells' Verilog models, with delays from Liberty, through one sleep and wake cycle of the block. The models have a power-aware form under USE_POWER_PINS, as the kit's do: the header model drives VPWR from SLEEP, switched cells lose their state and drive X while VPWR is low, and the balloon follows VDDC alone. The block bench uses that form and checks cmp_q after wake, and it fails if any always-on net (each isolation-gate output and each aon_dfrtp_1 Q) is X or Z at any time after por_n rises, so a wrong power sequence fails it. Its cases run with bus_clk at 131 kHz, at 50 MHz, and stopped high and stopped low from before the request until after wake_irq. One holds sleep_req high from before a sleep until after wake_irq, then drops it for three lfo_clk cycles and raises it again, counts sleeps until 20 lfo_clk cycles after the last wake, and fails unless there are exactly two and the second starts after the request was raised again. One writes 0x0100 over 0x00FF against the stop request, sweeping the request within 1 ns of each rising bus_clk edge from two before the write edge to one after it in steps of at most a third of retention_dff_1's minimum CLK pulse width, and fails unless, at each step, the value after wake is the new one when cmp_ready was high before the write edge and the old one when it was not. One restarts a stopped bus_clk after wake and writes on its first and third edges, and fails unless cmp_ready is low for the first and the third is taken. One powers up and idles for ten lfo_clk cycles without a write, and must pass. One raises sleep_req four lfo_clk cycles after por_n, before any write, and fails unless sleeping stays low for ten lfo_clk cycles and there is exactly one sleep after the first write. One raises sleep_req at por_n and holds it, writes on the first cmp_ready, and fails on any sleep within 20 lfo_clk cycles after the write. One drops sleep_req after the request is taken and before isolation, raises it again after VPWR returns and before isolation is released, and fails unless there is exactly one sleep. Every case drives each switched input port to X while VPWR is low, and every case measures how long SLEEP stays high and fails unless that equals the value read back after wake plus the fixed settling wait. Assertions fail if clk_hold rises while the clock gate's latched enable is 1 and bus_clk is running, if the register's CLK is not 0 while VPWR is on between SAVE and the fall of RESTORE, and if SAVE or RESTORE is high while SLEEP is high. The retention_dff_1 model detects in its own code a CLK pulse shorter than its minimum width and then drives X from master, slave and Q, because Icarus ignores $width and other timing checks, and a model test gives it a 0.1 ns pulse that must give X. Its balloon follows the slave while SAVE is high. A project check on the synthesised netlist fails unless the dlclkp_1 enable comes from a dfrtp_1 clocked by bus_clk.

## Characterisation

`char/` holds the characteriser, in Tcl. It reads the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), writes one ngspice deck per cell, corner and table that loops over the grid with `alterparam` and `reset` inside one session, and writes NLDM Liberty. Loading the SKY130 models takes about 6 s and one transient about 0.15 s on this machine, so a session per point would cost forty times more. Each ngspice process runs one thread in its own run folder, and a worker pool runs as many processes as there are cores.

| Figure | Method |
|---|---|
| Delay and slew | 7 input slews x 7 loads, thresholds 50% for delay and 20 to 80% for slew, straight input ramp; always-on cells' slew index reaches the LECTOR settling slews, and every transient runs past the 80% point |
| Pin capacitance | charge drawn through the input over the swing, for rise and fall |
| Leakage | every input state, as `leakage_power` groups with `when`, and the mean as cell leakage |
| Internal energy | supply charge for each arc, less leakage and the load's CV^2 |
| Leakage of a flip-flop | every level of CLK, D and Q (and the clear), with SAVE and RESTORE low and the balloon holding Q, set by a transient and averaged over 45 to 50 us and over 95 to 100 us with Gear integration; the two must agree within 10%, or the state has not settled and the run stops |
| Input energy of a flip-flop | each input's rise and fall with Q held, in each state of the others that the table lists (CLK with D at either level, D with CLK at either level, SAVE with the balloon equal and opposite to the slave), the worst, less leakage, but for SAVE the mean of those two states, since a save of random data changes the balloon half the time; the energy of a CLK edge that toggles Q is Q's internal power |
| Setup and hold of D | 3 x 3 slews (0.01, 0.5, 1.5 ns), both D edges, bisection to 1 ps seeded from the previous point with a 64 ps bracket that widens at most 10 times, one session a table |
| Save and restore against CLK | SAVE falling before CLK rises, RESTORE falling before CLK rises (recovery) and RESTORE rising after CLK falls, over 3 slews of SAVE or RESTORE with CLK at 0.01 ns, by the same search; for the RESTORE hold, CLK rises 4 ns before it falls, so Q has settled before the earliest trial's RESTORE edge; where no trial fails down to 1 ns the wrong way, the table holds that bound |
| Minimum pulse width | CLK high and low (capturing either level, with SAVE low and high), SAVE high and RESTORE high, over 3 slews, by the same search; a pulse is never shorter than its two ramps; RESTORE rises 10 ns after the CLK fall that loaded the slave, because the pulse needed grows while the slave settles |
| Pass criterion | Q ends within 10% of the expected rail, and where Q switches on the measured edge, its delay is at most 10% over the delay with the constraint far met. A SAVE trial is judged on the balloon: after it the slave is loaded with the other level and a RESTORE reads the balloon onto Q. A RESTORE trial starts with the balloon opposite the slave. Every SAVE and RESTORE search runs once for each stored value, and the table keeps the worse |
| Reset against CLK | the clear arc of dfrtp_1 in the kit reference run; recovery, removal and pulse width of the clear come with the project's own dfrtp_1 and aon_dfrtp_1 (build step 6) |

Every simulation, the characteriser's, the benches' and signoff's, runs with gmin = 1e-18, because the default 1e-12 S adds 1.8 pA a node, more than a stacked gate leaks at 25 C. Characterisation decks cap the time step at 10 ps, with breakpoints on every edge, and use ngspice's KLU solver, which takes the same time points as its default one in a third of the time on the extracted flip-flop. Long benches set a large maximum step and rely on the breakpoints of their sources instead, because ngspice takes about 33 us a 10 ps step, so the 2 s retention sleep under that cap would run for weeks. Where a dead domain is still drifting, a long bench also caps the step in proportion to the time since the domain went down: after SLEEP rises, the retention bench keeps each step within a tenth of the time since SLEEP rose, up to its 0.5 ms maximum. A free step there failed to converge and was retried into a state with some balloons flipped (finding 55). A long bench's figures must not change when every cap in it is halved.

The retention flip-flop's Liberty describes it with an `ff` group for its normal operation and a `statetable` over CLK, D, SAVE and RESTORE with the master, slave and balloon as internal nodes, whose slave is Q's `state_function`, and SAVE and RESTORE carry `retention_pin`. Signoff's logic check steps through save and restore from that table, and it finds a table with a wrong balloon. Q has no `function`, because with `function : "IQ"` the logic check follows the `ff` group alone and fails the cell at its first restore. Yosys reads the library with `read_liberty -lib`, as signoff and the synthesis flow do; a plain `read_liberty` stops at Q's missing function. The RESTORE to Q arc is combinational and non-unate, because Q takes either level at RESTORE's rise. The rule that CLK stays low from SAVE until RESTORE has fallen belongs to the datasheet and the block, and Liberty holds the three constraints that it implies against CLK's edges.

Verilog models take their specify delays from the Liberty file, through a generator in `char/`, so the two can never differ. A drawn cell that is not characterised yet gets its model from the same generator, from a description in `char/uvhold.tcl`, with no specify block. The characteriser is product code. Its tests include a hand calculation of one delay point (an RC load on a known driver), a second simulation of one pin capacitance by a different method, and garbled, truncated and missing ngspice output, each of which must stop it with a clear error. Running it on the kit's own extracted inv_1, nand2_1 and dfrtp_1, under a `models` configuration, compares it with the kit's tables through signoff's reference check. dfrtp_1 is characterised there at tt alone, the one corner whose Liberty that check reads. The sequential tests compare one point of each constraint that signoff does not simulate again (SAVE's setup and pulse, RESTORE's recovery, hold and pulse) and one setup time with a sweep of the constrained edge in 2 ps steps, whose bracket must overlap the bisection's 1 ps bracket. A further test runs, at tt and ss, the SAVE pulse that saves a 1 over a stored 0, the RESTORE pulse that restores a 0 over a slave at 1, 0.2 ns and 3 ns after the CLK fall that loaded the slave, and the RESTORE hold for both values, each at the first entry of the committed Liberty table, and judges them by the same pass criterion.

## Verification

`signoff/uvhold.toml` configures the library. It includes `signoff/uvhold.limits.toml`, the specification's locked part, copied into the project unchanged. The project file holds the cell list, paths, benches and faults. CI runs `signoff run signoff/uvhold.toml` whole on what it has just built.

Corners are the kit's typical and slow cases: `tt_025C_1v80` (tt, 1.80 V, 25 C) and `ss_100C_1v60` (ss, 1.60 V, 100 C). The next release adds a fast corner and -40 to 125 C.

The specification's own benches, in `benches/`, are run by signoff at every corner on the extracted netlists.

| Bench | Prints | Row |
|---|---|---|
| retention | `q0_restored` and `q1_restored` (Q over VDDC after save, power-down and restore of a stored 0 and a stored 1), `vpwr_asleep` (VPWR over VDDC at the end of the sleep interval), `vpwr_min` (lowest VPWR over VDDC) | q0 from -0.05 to 0.1, q1 at least 0.9, vpwr_asleep from -0.05 to 0.01, vpwr_min at least -0.05 |
| clock_load | `clk_cap_ratio` (CLK capacitance of retention_dff_1 over that of sky130_fd_sc_hd__dfrtp_1, both extracted, same bench), `clk_cap_ff`, `kit_clk_cap_ff`, `energy_per_cycle_fj`, `kit_energy_per_cycle_fj` (D held) | clk_cap_ratio at most 1.0; the rest printed |
| header | `droop_mv` (VDDC minus the lowest VPWR while the block's headers feed the switched domain at its worst activity), `off_leakage_na` (VDDC current with SLEEP high), `wake_ns` (SLEEP falling to VPWR at 90% of VDDC at its lowest cell), `inrush_ma` (peak VDDC current at wake), `discharge_us` (SLEEP rising to VPWR below 5% of VDDC at its highest cell) | droop_mv from 0 to 50; the rest printed |
| lector | leakage for each input vector, node a and b voltages, 50% delays and 90% settling times of LECTOR, plain and kit NAND2, stack-node voltage and `vth_ln_1_plus_n` | printed only |
| clock_buffers | rise and fall delays, their balance, input capacitance | printed only |

The retention bench drives the headers' SLEEP pin, not an ideal switch, and loads VPWR with the extracted switched domain (16 retention flip-flops and their write logic), never a current source. It sleeps for the longest interval, 0xFFFF lfo_clk cycles (2 s), because a latch on a dead rail can keep its data for a long time and a shorter sleep would let a balloon on VPWR pass more easily. Even 2 s is not enough at tt: with the balloon's sources moved to VPWR, its high node still held 0.22 of VDDC after the sleep at tt_025C_1v80 and woke right, and only at ss_100C_1v60 did every balloon lose its value, so the balloon fault is caught at the slow corner alone (finding 53). The header bench loads VPWR with the routed block's whole switched netlist, extracted with its wiring: the compare register and its write logic, the buf_2 bus clock tree, 30 fF on each cmp_q port, and the resistance of the met1 VPWR rails between the headers and every cell. It writes 0x0000 and then 0xFFFF at the bus clock's highest rate, and droop_mv is VDDC minus the lowest VPWR at any cell's rail. Until the block is routed, at build step 3, the bench runs on a stand-in of the same load built from the kit's cells, because the project's own switched cells do not exist yet: sixteen sky130_fd_sc_hd__dfrtp_1, a dlclkp_1, buf_2, nor2_1 and inv_1 of the kit, the stated port loads, and a rail resistance calculated from the template's met1 rail width over the block's planned row length. Because the placement is not known yet, the stand-in puts the whole load on one VPWR rail of the planned floorplan, fed by that double row's two headers at the strap positions and daisy-chained as the block chains them. It leaves out the help of the other double rows' headers through the VPWR straps, so it is pessimistic. The rail is drawn as a ladder of eight segments over the 64.4 um row, each segment 8.05 um of one 0.48 um met1 rail (0.125 ohm a square), with two dfrtp_1 at the middle of each segment and the clock cells at the middle of the row. The bench wakes the domain through SLEEP, writes, and sleeps it again, so it also gives the wake time, the inrush current and the discharge time. It sets a provisional finger count. The finger count and instance count are then set again at build step 7 from the run on the routed block, never from the register alone, and the droop row stays pending until that run meets it. The header, the retention flop and every cell that these two benches instantiate are extracted with resistance (`parasitics = "rc"`), because diffusion contacts and li1 add 14 to 18% to a header's resistance. Signoff extracts the kit's cells with capacitance only, so `study/header/kit_rc.sh` reruns the header bench with Magic RC extractions of the kit cells beside it, and a 'tool:' row in `signoff/pending` holds the item open.

Each fault that the specification names is a `[[fault]]` entry, added with the part that it tests. Each is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| balloon latch on the switched supply | moves the balloon's supply from VDDC to VPWR in schematic and layout | the one of retention_q0 and retention_q1 that the patched design fails, chosen from a recorded run: retention_q1, since after 2 s at ss_100C_1v60 every balloon wakes as 0, while at tt_025C_1v80 it keeps its value (finding 53) |
| LT gate fed from its own source | ties LT1's gate to node a in the layout alone | lvs |
| header finger gate disconnected | cuts one finger's poly from the SLEEP net in the layout alone | lvs |
| RESTORE skipped | the state machine never asserts RESTORE | the Icarus block bench |
| SLEEP before SAVE | the state machine raises SLEEP a cycle before SAVE | the Icarus block bench |
| isolation released early | the state machine releases isolation before RESTORE | the Icarus block bench |
| no re-arm after wake | the state machine re-arms only after por_n | the Icarus block bench |
| clk_hold dropped before RESTORE | the state machine drops clk_hold before RESTORE has fallen | the Icarus block bench, in the case with bus_clk stopped high |
| clock gate from lfo_clk | the register clock is gated straight from the state machine by a nand2_1 and an inv_1, as the first plan had it | the Icarus block bench, in the write sweep |
| SAVE held through SLEEP | the state machine keeps SAVE high while SLEEP is high | the Icarus block bench |
| loaded flag ignored | the state machine takes a request before the first write | the Icarus block bench, in the request-before-write case |
| write enable gated early | cmp_we is gated by the first synchroniser stage instead of run | the Icarus block bench, in the write sweep |
| arms without a sampled low | the state machine arms on release without sampling sleep_req | the Icarus block bench, in the held-high case |
| isolated sleep_req reads low | the sleep_req isolation gate takes the inverted request, so its clamp reads as no request | the Icarus block bench, in the held-high case |
| arms on a low before isolation | the state machine counts a low of sleep_req sampled before the release of isolation | the Icarus block bench, in the case that drops sleep_req before isolation |
| arms at por_n | the armed flag resets to 1 | the Icarus block bench, in the case that raises sleep_req at por_n |
| counter loaded at request | the state machine loads the down-counter when it takes the request, before the clock stops | the Icarus block bench, in the write sweep's sleep length |
| sleep_req isolation removed | sleep_req goes to its synchroniser without the isolation gate | the Icarus block bench's X check and the routed domain check |

## Build and CI

The top `Makefile` has the targets `cells` (schematics netlisted, layouts painted, GDS and LEF written), `extract`, `lib` (characterisation and Verilog), `block` (synthesis, place and route), `signoff` and `test`. README gives two commands: `make` builds the library and the block, and `make test` runs the project's tests and then `signoff run`. `.ci/run` installs what it uses, creates `$HOME/.xschem`, and calls `make test`. It passes with an empty HOME. CI signs off in the order that the statement of work sets: the central cells and, for row cells, the routed block first, then the sequential cells with their Liberty arcs, then the other cells, each stage only after the one before it passes. `signoff/pending` holds every figure not yet met and every cell, row and fault of this plan that is not built yet, and CI prints it.

CI must end within 60 minutes on a two-core machine. Budget, to be measured and kept in `doc/budget.rst` with the run that measured it:

| Step | Budget |
|---|---|
| cells, GDS, LEF, extraction | 4 min |
| characterisation, two corners, combinational and sequential | 15 min |
| block synthesis, place and route | 6 min |
| project tests | 3 min |
| signoff run, faults included, 2 s retention sleeps | 25 min |
| margin | 7 min |

## Build order

1. Template, tap, fill, inv_1 and lector_inv_1, drawn and signed off for DRC, LVS, LEF, abutment and originality in CI.
2. The characteriser, Liberty at both corners and Verilog models for those cells, with its tests and the kit reference run.
3. The header and its droop and leakage bench, on a stand-in load, with a provisional finger count.
4. The retention flip-flop with its sequential arcs and the retention and clock-load benches.
5. LECTOR NAND2 and NOR2, the plain NAND2 and NOR2, and the LECTOR study.
6. Always-on clock buffers at two drives, buf_2, tie_1, aon_dfrtp_1, dfrtp_1 and dlclkp_1, with datasheets.
7. The block: RTL and bench, mapping, place and route, the routed check, the domain check and the pg_pin read-back, and the header bench again on the routed block, which sets the final finger count.
8. The next release: DT-LECTOR in deep n-well for supplies that keep the body diode off, a footer switch and characterisation from -40 to 125 C.

## Risks

| Risk | Plan |
|---|---|
| pdngen draws followpins only on the rails and stripes only in a layer's preferred direction, so it cannot draw the horizontal met2 VDDC line | each row's line is drawn as special wiring over the cells' tracks at floorplan time, and a short odb script drops via stacks from the VDDC straps onto it; the router's support for secondary power pins is newer than the installed OpenROAD |
| horizontal met2 VDDC blocks met2 crossing rows | route crossings on met3 and met4; measure routability on the block |
| signoff's DRC decks leave out rule poly.7 on pfet_01v8_hvt: the manufacturing KLayout deck has no poly.7, and Magic's rule does not name pfethvt | `tests/test_poly7.py` runs the rule of the kit's full KLayout deck on every built cell, and a 'tool:' row holds the item open |
| signoff's logic check and a two-store retention model | describe the balloon in a statetable; where signoff cannot judge it, a 'tool:' row and the retention bench stand in |
| a header wake-up surge dips VDDC | measure the VPWR ramp and the VDDC current at wake-up in the header bench |
| pdngen places a header where its full-width VDDC tracks first cover the strap, which puts the column under the first strap past the core's left edge (`make pdn-smoke`) | place the headers under the straps in the block flow, or give the header's LEF a VDDC pin that only the strap's position satisfies, at build step 7 |
| the VPWR straps that pdngen adds take met4 room beside the VDDC and VGND straps | keep block utilisation moderate, and check the straps' nets and the VDDC via stacks over every header in the block flow |
| LECTOR settling tails slow the always-on counter | the carry chain at ss against the 30.5 us lfo_clk period, from the block's timing |
| slow LECTOR edges cost short-circuit energy in the gates they drive | the study reports always-on energy a count beside leakage |
| CI time on two cores | one ngspice session per cell, corner and table, a pool of workers, and the budget above measured at every change |

## Review

This plan had a design review before any design work, and its changes have had further rounds since. The fixes of the last round have not had one yet. Every finding, with its failing case, its fix and the test or run that covers it, is in `doc/design_review.rst`, and each finding is part of the build step that it touches. The specification's rows and corners above are locked in `signoff/uvhold.limits.toml`.
