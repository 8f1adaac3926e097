Design review
=============

The plan, ``doc/architecture.md``, gets a design review before design work
starts and again after each change to it. A reviewer who had no part in the
change gets
the plan and the issue that prompted it, and reports only faults that it can
show with a failing case. Each finding below names its fix and the test or run
that covers it. A finding whose test belongs to a later build step names that
step and stays in this table, and its bench, fault or cell stays in
``signoff/pending`` until it is built.

Findings 1 to 15 come from the review of the first plan. Findings 16 to 18 are
the cases of the second review (issue 5). Findings from 19 on come from the
rounds on the plan as revised for those cases, each by a fresh reviewer.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With every n-well on VDDC the switched domain leaks less than an off
       header feeds into VPWR, so VPWR floats well above ground in sleep. The
       vpwr_asleep row fails on a good design and a balloon moved onto VPWR
       keeps its data.
     - high
     - The header holds an nfet_01v8 from VPWR to VGND gated by SLEEP. The
       retention bench loads VPWR with the extracted switched domain and
       sleeps for 0xFFFF lfo_clk cycles.
     - Retention bench at tt and ss, and the balloon fault (build steps 3
       and 4).
   * - 2
     - A row with only a maximum, on a figure that settles near 0 V, fails
       when the figure reads a few microvolts below zero.
     - medium
     - q0_restored and vpwr_asleep have a minimum of -0.05 in the locked
       limits, and the bench prints vpwr_min.
     - ``signoff run --only spec`` on the clean design (build step 4).
   * - 3
     - Verilog models without supplies keep state through sleep, so the
       Icarus bench passes a state machine with a wrong power sequence.
     - high
     - Power-aware models under USE_POWER_PINS.
     - Three block faults on the Icarus bench (characteriser, issue 3, and
       build step 7).
   * - 4
     - A LECTOR output rises to 90% only after hundreds of nanoseconds, so
       the logic check at its default step, kit-range slew tables and a
       rising isolation clamp all fail.
     - high
     - LT1's width and LT2's length are chosen by measuring the 90% settling
       time against leakage, the cell's step and max_transition come from
       its tt settling time, and LECTOR outputs drive no clock or control.
     - The sizing sweep in ``doc/lector.rst`` (this step). signoff's logic
       check on lector_inv_1 stays pending until the characteriser sets its
       step (issue 3).
   * - 5
     - A retention flop with one local clock inverter loads CLK about twice
       as much as the kit's dfrtp_1.
     - medium
     - A two-stage local clock buffer whose first inverter is at most
       0.42/0.64 um.
     - clock_load bench (build step 4).
   * - 6
     - With CLK high during RESTORE the slave is transparent and the master
       fights the balloon.
     - medium
     - The block holds the register clock low from SAVE until after
       RESTORE.
     - Retention bench variant and an assertion in the Icarus bench (build
       steps 4 and 7).
   * - 7
     - A header sized from the average current droops about three times the
       limit at each bus_clk edge.
     - medium
     - droop_mv is measured as a transient on the extracted switched domain
       at its worst activity.
     - Header bench at both corners (build step 3).
   * - 8
     - On a C-only extraction the header's contact and li1 resistance is
       missing, so a header that prints 46 mV droops past 50.
     - medium
     - parasitics = "rc" on the header and every cell the header and
       retention benches use.
     - Header bench on the RC netlist and one hand calculation (build
       step 3).
   * - 9
     - A 7 x 7 bisected constraint grid for the flip-flops overruns CI.
     - high
     - Constraints on a 3 x 3 slew grid, seeded bisection, one session a
       cell, corner and table.
     - Characterisation times in ``doc/budget.rst`` (issue 3).
   * - 10
     - At ngspice's default gmin a stacked gate's leakage reads many times
       too high.
     - medium
     - gmin = 1e-18 in the locked options and in every deck of the project.
     - The LECTOR sizing decks set it (this step). The two-gmin leakage test
       belongs to the characteriser (issue 3).
   * - 11
     - A header one row high is removed by OpenROAD's switch insertion, which
       only warns.
     - high
     - The double-height site ``uvhold_site_2x``, and the flow stops on
       PDN-0223 and PDN-0240.
     - The site is in the template and the site LEF (this step). The header
       and the flow's checks come in build steps 3 and 7.
   * - 12
     - Fill placed after routing lays its VDDC stripe across met2 wires.
     - high
     - Fill goes in before global routing, and each row's VDDC line is drawn
       as special wiring at floorplan time.
     - Routed check and a crossing check on the routed database (build
       step 7).
   * - 13
     - The 2 s retention sleep cannot finish under a 10 ps maximum step.
     - high
     - Only characterisation decks cap the step. Long benches rely on their
       sources' breakpoints.
     - Retention bench time in ``doc/budget.rst`` (build step 4).
   * - 14
     - Releasing isolation early leaves the isolation outputs X for one
       cycle, which the Icarus bench does not see.
     - medium
     - The block bench fails on X or Z on any always-on net after por_n
       rises.
     - Early-release fault on the Icarus bench (build step 7).
   * - 15
     - The balloon-on-VPWR fault fails only one of the two retention rows.
     - medium
     - One fault entry on the row that the patched design fails, taken from a
       recorded run.
     - Retention bench with the patch at both corners (build step 4).

Second review (issue 5)
-----------------------

None of these cases was simulated, because the block and the header do not
exist yet. Each held for the first plan when it was worked through by reasoning
and, for finding 17, by the hand calculation given.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The plan gave no rule for when sleep_req must fall. If it is still
       high when isolation is released, the state machine starts a new sleep
       at once, before software can clear it, and does so after every wake.
     - high
     - The state machine arms only once it has sampled sleep_req low after
       reset or after the last release of isolation, and the port table
       says so.
     - Block bench case with sleep_req held high through wake-up, which must
       give one sleep (build step 7).
   * - 17
     - The header bench loaded VPWR with the register and its write logic
       alone. Charging 30 fF on each of 16 cmp_q outputs in 0.3 ns adds
       about 2.9 mA, and the met1 rails add resistance, so a header that
       just passes at 45 mV droops past 50 mV in the block.
     - medium
     - The header bench loads VPWR with the routed block's whole switched
       netlist, its wiring, 30 fF on each cmp_q port and the rails'
       resistance, and reads the lowest VPWR at any cell. The header is
       sized from that run.
     - Header bench on the routed block (build steps 3 and 7).
   * - 18
     - The state machine gated bus_clk, which is asynchronous to it, with
       plain gates. A gate that closes just after a rising edge clips the
       pulse, and a write can leave a mix of old and new bits, which SAVE
       then keeps.
     - high
     - The stop request is synchronised into bus_clk and drives a
       latch-based clock gate and the write enable there. An always-on
       clk_hold holds CLK low through sleep and restore. The counter is
       loaded after the stop is acknowledged or times out.
     - Block bench case writing 0x0100 over 0x00FF at every phase of bus_clk
       against the stop request (build step 7).

Plan as revised for the second review
-------------------------------------

The reviewer of the revision ran three short simulations of its own
(behavioural Icarus models of the state machine, and kit nor2_1 and dfxtp_1
cells in ngspice at tt standing in for the register) and reasoned through the
other cases. The fixes below are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - A slow bus_clk (8 kHz or less) needs more than four lfo_clk cycles to
       pass the synchroniser, so the time-out raised clk_hold while the clock
       gate was open and clipped a write. In the stand-in simulation a CLK
       pulse cut 130 to 160 ps after the gate opened left one bit old and one
       new.
     - high
     - The port table states the bus_clk range (131 kHz to 50 MHz, or stopped
       from before the request until sleeping rises), within which a running
       bus_clk acknowledges before the four-cycle time-out ends. The
       retention_dff_1 model gets a $width check. A bus_clk activity detector
       was added here at first and dropped after finding 30.
     - Block bench at 131 kHz, 50 MHz and bus_clk stopped high and low, with
       an assertion that clk_hold never rises while the gate is open and
       bus_clk runs (build step 7).
   * - 20
     - Re-arming needed sleep_req to be sampled low, but no least low time
       was stated, so a request cleared and raised again within one lfo_clk
       period was lost.
     - high
     - The port table asks for sleep_req low for at least three lfo_clk
       periods before a new request.
     - Block bench case that drops sleep_req for three cycles and requires a
       second sleep (build step 7).
   * - 21
     - The held-high bench case passed a block that re-arms only after
       por_n.
     - high
     - The case drops sleep_req after wake, raises it again, and requires
       exactly two sleeps. A fault with no re-arm after wake must fail it.
     - The no-re-arm fault on the block bench (build step 7).
   * - 22
     - Nothing checked that clk_hold keeps CLK low. With bus_clk running
       through wake the clock gate takes run = 0 before RESTORE, so a block
       that never raises clk_hold passes, while on silicon a gate that powers
       up open with bus_clk parked high leaves CLK high during RESTORE.
     - high
     - RESTORE falls one lfo_clk cycle before clk_hold drops. The bench runs
       with bus_clk stopped high and asserts CLK = 0 from SAVE until RESTORE
       has fallen. A fault drops clk_hold before RESTORE.
     - The clk_hold fault on the block bench (build step 7).
   * - 23
     - Before the first write cmp_q is X, so the isolation gates into the
       counter put X on always-on nets while awake. The bench's X rule fails
       a good block, and an exemption for those nets would hide the
       early-release fault.
     - medium
     - Requests are refused, and the gates into the counter stay closed,
       until an always-on loaded flag is set by the first completed write.
     - Block bench case that idles ten lfo_clk cycles without a write and
       must pass, while the early-release fault still fails (build step 7).
   * - 24
     - sleep_req reached the state machine with no synchroniser, so a
       request edge in the flip-flops' aperture could clear armed without
       starting a sleep.
     - medium
     - sleep_req passes its isolation gate and two aon_dfrtp_1.
     - Block bench sweep of sleep_req against lfo_clk (build step 7).

Third round
-----------

A fresh reviewer worked the plan as fixed for findings 19 to 24. It ran small
behavioural Icarus models of the plan's structure and reasoned through the
rest. The fixes below are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - After a wake with bus_clk stopped, run is low until the second
       bus_clk edge, so a write on the first or second edge after bus_clk
       restarts is lost without a sign.
     - high
     - A cmp_ready output, high while the register clock runs, and a port
       rule that writes are taken only while it is high.
     - Block bench case writing on the first and third edges after a
       restart (build step 7).
   * - 26
     - The power-aware models drive X from the switched nor2_1 while VPWR is
       off, so the assertion that CLK is 0 from SAVE to RESTORE failed a good
       block.
     - medium
     - The assertion holds only while VPWR is on.
     - The clean block passes all bus_clk cases, and the clk_hold fault still
       fails (build step 7).
   * - 27
     - Sixteen Verilog flops on one CLK take a clipped pulse all or none, so
       the write sweep at a coarse step passes the first plan's gate. Only a
       runt within the $width limit shows, as X.
     - high
     - The sweep steps within 1 ns of each edge at a third of the minimum
       CLK pulse width. A fault restores the first plan's gate, and a project
       check holds the dlclkp_1 enable to a dfrtp_1 on bus_clk.
     - The gate-from-lfo_clk fault on the block bench (build step 7).
   * - 28
     - SAVE was never lowered, so taken literally it stayed high while VPWR
       fell and the balloon followed the collapsing slave.
     - medium
     - SAVE is a one-cycle pulse, and SLEEP rises one cycle after isolation.
       The balloon model follows the slave while SAVE is high.
     - Assertion that SAVE and RESTORE are low while SLEEP is high, and the
       SAVE-through-SLEEP fault (build step 7).
   * - 29
     - No case raised a request before the first write, so a block that
       ignores the loaded flag passed, and the plan did not say whether such
       a request is kept.
     - medium
     - A request made before the first write stays pending, as the port
       table now says.
     - Block bench case with a request before the first write, and the
       loaded-flag fault (build step 7).
   * - 30
     - A one-cycle write strobe at 50 MHz is seen by an lfo_clk flop only
       rarely, so the loaded flag could stay clear. The plan also claimed
       that a running bus_clk always toggles the activity detector, which a
       bus_clk locked to lfo_clk at 131.072 kHz disproves by aliasing.
     - low
     - A switched sticky flop, reset with the synchroniser, holds the first
       write for the loaded flag. The activity detector is dropped, because
       within the bus_clk range the acknowledgement always arrives before
       the time-out ends.
     - 50 MHz case with a single write, then a sleep (build step 7).

Fourth round
------------

A fresh reviewer worked the plan as fixed for findings 25 to 30, with small
behavioural Icarus models of its own. The fixes below are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - Icarus ignores $width and $setuphold, so a runt CLK reached all 16
       model flops, which took the new value cleanly, and the write sweep
       passed the first plan's gate at every point.
     - high
     - The retention_dff_1 model detects a short CLK pulse in its own code
       and drives X. A model test gives it a 0.1 ns pulse.
     - The model test and the gate-from-lfo_clk fault on the write sweep
       (build steps 4 and 7).
   * - 32
     - The write sweep allowed the old value at any point, so a block whose
       write enable closed one synchroniser stage early dropped writes that
       cmp_ready had promised and still passed.
     - medium
     - At each point the sweep expects the new value exactly when cmp_ready
       was high before the write edge. A fault gates the write enable one
       stage early.
     - The early write-enable fault on the write sweep (build step 7).
   * - 33
     - If the isolated sleep_req and the synchronisers' reset value read as
       no request, the state machine arms on them after every release, and
       a request still held from before the sleep starts a new one, which
       is the case of finding 16 again. A bench that stops counting five
       cycles after the last wake passes it.
     - high
     - The isolation NOR2 takes sleep_req itself, so its clamp and the reset
       value read as a request, and arming needs a real low. The held-high
       case counts for 20 cycles after the last wake and checks when the
       second sleep starts. Two faults plant the wrong arming.
     - The two arming faults on the held-high case (build step 7).

Fifth round
-----------

A fresh reviewer worked the plan as fixed for findings 31 to 33, with small
behavioural Icarus models of its own for findings 34 and 35 and reasoning for
the rest. The fixes below are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - A block that arms on any sampled low passes the held-high case, yet if
       software drops sleep_req while the clock is stopping and the driver
       wakes high, it sleeps twice for one request.
     - high
     - A low sampled before the release of isolation does not count. A
       bench case drops sleep_req before isolation and raises it while
       asleep, and a fault arms on such a low.
     - The arm-before-isolation fault on that case (build step 7).
   * - 35
     - A write sweep kept near the write edge passes the early write-enable
       fault, which fails only when the request lands between the two edges
       before the write.
     - high
     - The sweep covers the rising bus_clk edges from two before the write
       edge to one after it.
     - The early write-enable fault on the write sweep (build step 7).
   * - 36
     - The bus_clk flip-flops had a reset only while asleep, so at power-up
       the written flop could start at 1, set the loaded flag and let a
       request through before any write.
     - high
     - The synchroniser and the written flop are held in reset while por_n is
       low and for two lfo_clk cycles after, and software waits for
       cmp_ready before its first write.
     - Bench case that forces the written flop and run to 1 before por_n
       rises and must not sleep (build step 7).
   * - 37
     - The acknowledgement went from the switched run into always-on flops
       with no isolation gate, so in sleep a floating input reached the
       always-on domain.
     - medium
     - An isolation NOR2 that takes run itself, so its clamp reads as
       running and never acknowledges a stop. The loaded flag's gate takes
       the inverted written flag, so its clamp reads as not written.
     - The routed domain check and the bench's X check (build step 7).
   * - 38
     - A request shorter than one lfo_clk period could be missed, though the
       port table promised one sleep however long it was held.
     - medium
     - Software holds sleep_req high until sleeping rises.
     - Bench case stepping a request that ends at sleeping over the
       lfo_clk phase (build step 7).
   * - 39
     - A request raised within two cycles of por_n, or by a driver that
       powers up high, is never taken, and the request-before-write case
       named no time.
     - medium
     - The three-period low also counts from por_n. One case raises the
       request four cycles after por_n, another at por_n, which must give no
       sleep.
     - Those two bench cases (build step 7).
   * - 40
     - The header bench needs the routed block, which needs the header, so
       at build step 3 the finger count could only come from the stand-in
       that finding 17 rejected.
     - medium
     - A provisional finger count at step 3 from a stand-in of the whole
       load, and the final count and the droop row at step 7 from the
       routed block.
     - Header bench on the routed block; the droop row stays pending until
       then (build step 7).

Sixth round
-----------

A fresh reviewer worked the plan as fixed for findings 34 to 40, with a
behavioural Icarus model of the plan's logic. The fixes below are in the plan.
They have not been through a further round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 41
     - With sleep_req high from por_n and no write, the loaded flag alone
       blocks a sleep, so the case passes a block whose armed flag resets to
       1. Once software writes, that block sleeps without ever seeing a low.
     - high
     - The case writes on the first cmp_ready and fails on any sleep within
       20 lfo_clk cycles after the write. A fault resets the armed flag to 1.
     - The arms-at-por_n fault on that case (build step 7).
   * - 42
     - No case measured the sleep, so a block that loads the counter when it
       takes the request, before the clock stops, passes the write sweep
       with the right cmp_q while sleeping for the old value.
     - high
     - Every case fails unless the time SLEEP is high equals the value read
       back after wake plus the settling wait. A fault loads the counter at
       the request.
     - The counter-at-request fault on the write sweep (build step 7).
   * - 43
     - A block without the sleep_req isolation gate passes every bench case,
       because the bench drives sleep_req to a level while VPWR is off, and
       the domain check looked only at switched cells, not ports.
     - high
     - Every case drives each switched input port to X while VPWR is low, the
       re-raise happens after VPWR returns, and the domain check treats
       switched-domain ports as switched drivers. A fault removes the gate.
     - The isolation-removed fault on the X check and the domain check
       (build step 7).
   * - 44
     - The provisional header run of build step 3 named switched cells and a
       floorplan that do not exist until steps 4 to 7.
     - medium
     - The stand-in load uses the kit's cells and a rail resistance
       calculated from the template's rail width.
     - Header bench at build step 3 on a tree holding only steps 1 and 2.

Found in this step
------------------

The LECTOR sizing sweep of ``doc/lector.rst`` showed one more fault in the
plan's text. The plan has been corrected. The correction has not been through a
review round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - The plan said that a LECTOR output falls as fast as the plain gate's.
       With LT2 at 1.0 um, the chosen size, the 50% fall delay into 20 fF is
       0.718 ns against 0.093 ns for the plain inverter at tt, and 1.303 ns
       against 0.132 ns at ss.
     - low
     - The plan now says that the fall takes about a nanosecond, several
       times the plain gate's. Isolation clamps still clamp through the
       pull-down, which is far faster than the rise.
     - The sweep of ``doc/lector.rst`` (this step); the characteriser's fall
       tables (issue 3).

Seventh round (issue 7)
-----------------------

A fresh reviewer worked the plan as changed for the header issue (the header's
two halves, the planned floorplan and the stand-in's rail ladder), with
OpenROAD 26Q2 runs of the planned floorplan and ngspice sketches of the rails.
The fixes below are in the plan and in the header as drawn. They have not been
through a further round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - With only ``uvhold_site`` rows pdngen stops on PDN-0240. With
       ``uvhold_site_2x`` rows added, the double rows start at the core edge
       and have VGND on both edges, so a header drawn with VPWR on its edges
       shorts VPWR to VGND in all 16 instances, and its n-wells land on the
       rows' p-wells.
     - high
     - The header is drawn as the kit's double-height cells are, with VGND on
       both edges, VPWR in the middle and one n-well. The floorplan adds
       ``uvhold_site_2x`` rows, and the count is two straps times eight
       double rows, 16 headers.
     - ``make pdn-smoke`` (pdngen on the planned floorplan, this step) and
       the block flow's header count (build step 7).
   * - 47
     - Limiting the straps to VDDC and VGND stops pdngen with PDN-0179, and
       its default grid straps VPWR on met4, so VPWR is one net and not the
       islands that the plan and its stand-in described.
     - high
     - The plan states that pdngen straps VPWR on met4. The stand-in's
       single rail fed by its own two headers is kept as a pessimistic case
       and said to be one.
     - ``make pdn-smoke`` (this step); the grid check of the block flow
       (build step 7).
   * - 48
     - With the VDDC lines drawn before pdngen and met1 connected to met4
       only, pdngen prints PDN-0213 and draws no VDDC straps, while the
       headers stay where the straps were, so the flow goes on with the
       headers unfed.
     - high
     - ``add_pdn_connect -layers {met2 met4}`` drops the VDDC vias onto the
       lines, and the flow stops on PDN-0213.
     - The block flow and its VDDC via check over each header (build
       step 7).
   * - 49
     - A header with VPWR in two pieces and one discharge nfet leaves the
       other piece undischarged. Eight kit dfrtp_1 on two off half-headers
       settle at 0.97 of VDDC at tt and 0.92 at ss, so vpwr_asleep fails.
     - high
     - VPWR is one piece in the middle of the header (finding 46), so the
       one discharge device holds all of it.
     - Header bench ``discharge_us`` (this step) and the retention bench's
       vpwr_asleep (build step 4).
   * - 50
     - The ladder put the two rails of an island in parallel while each was
       fed only by its own half of the fingers. On one rail with half the
       fingers the same write droops 73.6 mV where the ladder gave 39.5 mV.
     - medium
     - The header feeds one rail with all its fingers, and the stand-in
       ladder is one 0.48 um rail fed by two whole headers.
     - Header bench at both corners (this step).
   * - 51
     - A header whose Liberty gives SLEEP_ACK the function SLEEP and no
       ``dont_use`` is listed by OpenROAD as a buffer and chosen for hold
       repair. A header placed on a signal net would short a live VPWR to
       VGND through its discharge device whenever that signal is high.
     - medium
     - The header's Liberty uses the switch form (VDDC ``primary_power``,
       VPWR ``internal_power`` with ``switch_function`` and
       ``pg_function``) and is ``dont_use`` and ``dont_touch``, and the
       block flow sets ``set_dont_use`` on it.
     - The pg_pin read-back test on the header's Liberty (this step); a
       block-flow check that every header is a pdngen instance (build
       step 7).

Found in the header step
------------------------

The OpenROAD run of ``make pdn-smoke`` on the header as drawn showed one more
fault in the plan. The plan has been corrected. The correction has not been
through a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 52
     - pdngen places each header at the lowest site where its VDDC pin covers
       the strap. The header's VDDC tracks run the full cell width, so the
       column under the strap at x = 16.1 um starts 1.38 um past the core's
       left edge and its headers leave their rows.
     - medium
     - The plan lists the placement as a risk of build step 7: the block flow
       places the headers under the straps, or the header's LEF gives a VDDC
       pin that only the strap's position satisfies.
     - ``make pdn-smoke`` (this step); the block flow's placement check
       (build step 7).


Tested in the retention step
----------------------------

Build step 4 built the retention flip-flop and the two benches that findings
1, 2, 5, 6, 13, 15 and 31 name. The table gives what now covers each finding
and what it showed. ``doc/retention.rst`` names the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - #
     - Now covered by
     - Result
   * - 1
     - ``benches/retention.sp``: two headers switch VPWR through SLEEP, the
       16 extracted flip-flops and the kit clock path load it, and the sleep
       lasts 0xFFFF lfo_clk cycles.
     - VPWR ends the sleep at 5.9e-8 (tt) and 3.2e-7 (ss) of VDDC, and the
       balloon fault is caught (finding 53 for where).
   * - 2
     - The minima of -0.05 on retention_q0 and retention_vpwr_asleep, and
       ``vpwr_min``.
     - q0_restored reads about -1e-7 of VDDC at ss_100C_1v60, which a row
       with only a maximum of 0 would have failed. vpwr_min is about -0.027
       at both corners, from the wake, when the finger gates fall.
   * - 5
     - ``benches/clock_load.sp``, with a first clock inverter of
       0.42/0.42 um.
     - clk_cap_ratio is met at both corners. The target of 0.7 is not
       reached, and ``signoff/pending`` holds it.
   * - 6
     - A variant of the retention bench with CLK raised after the wake and
       held high through RESTORE, D inverted after the sleep, and a 2 ms
       sleep, run outside CI. The Icarus assertion waits for build step 7.
     - Every flip-flop that stored a 0 read the new D after RESTORE at both
       corners, because the master's nfet path overpowers the balloon's
       hvt pull-up, while every stored 1 came back. The datasheet's rule
       that CLK is low from SAVE until RESTORE falls stands.
   * - 13
     - The retention bench caps its step in five short windows around the
       awake events and runs the 2 s sleep at up to 0.5 ms a step. Since
       finding 55 it also caps each step after SLEEP rises at a tenth of
       the time since SLEEP rose, until that cap reaches 0.5 ms.
     - Each corner takes a few minutes; ``doc/budget.rst`` holds the times.
   * - 15
     - The ``balloon_on_vpwr`` fault entry, on retention_q1, chosen from a
       recorded run of the patched design at both corners.
     - The fault is caught at ss_100C_1v60.
   * - 31
     - The generated model detects a CLK pulse shorter than its stated
       minimum in its own code, and ``tests/test_views.tcl`` gives it
       0.1 ns pulses.
     - Both the high and the low 0.1 ns pulse give X, and a pulse just over
       the minimum does not.

Found in the retention step
---------------------------

The retention runs showed two more faults in the plan. The plan has been
corrected. The corrections have not been through a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 53
     - The plan held that a latch on a dead rail keeps its data for at most
       1 s at tt, so that the 2 s sleep fails a balloon on VPWR at both
       corners. With the balloon's sources on VPWR, its high node still
       held 0.22 of VDDC after 2 s at tt_025C_1v80 and every balloon woke
       right. Only at ss_100C_1v60 did every balloon wake as 0.
     - medium
     - The plan says so, and the fault entry names retention_q1, which the
       patched design fails at ss_100C_1v60 only. A change that made the
       balloon leak less at ss could hide the fault from both corners.
     - The balloon fault in every sign-off run (this step).
   * - 54
     - In a schematic run of the retention bench with RESTORE held low, at
       ss_100C_1v60 every Q came back right without a restore, because the
       slave latches on the dead VPWR kept their state, while at tt the
       stored 1s came back as 0. The retention rows alone cannot see a
       skipped RESTORE at the slow corner.
     - low
     - The skipped RESTORE is caught by the Icarus block bench, as the
       plan's fault table has it, and not by the retention rows.
     - The RESTORE-skipped fault on the Icarus bench (build step 7).

Found in the retention bench's repair
-------------------------------------

A mismatch draw of the retention bench failed at the slow corner because of
the simulator's time step, not the cell. The bench was fixed and the plan's
rule for long benches corrected. The change touches a bench and not the
architecture, so it has not had a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 55
     - ``signoff sim signoff/uvhold.toml retention --corner ss_100C_1v60
       --samples 4 --seed 20261220`` on commit b62d6e3 failed sample
       612200003 with q0_restored 1.0, q1_restored -1.05e-7 and
       balloon_margin -0.006. The free step reached 0.32 ms by 0.65 ms into
       the sleep, the next step failed to converge, and the retry settled
       with six balloons flipped. With a 0.1 ms or 20 us maximum step the
       same deck, cut to 330 lfo_clk cycles, kept every balloon. The locked
       retention rows were judged by a bench whose answer changed with its
       step cap.
     - high
     - After the collapse window the bench caps each step at a tenth of the
       time since SLEEP rose, up to the 0.5 ms maximum, and checks every
       step of the sleep after the run. The plan requires a long bench's
       figures to hold when every cap is halved.
     - The same command on commit c4b3cc7 passed all four samples. With
       every cap halved, the sample and both nominal runs kept their
       restored levels within 2e-8 of VDDC and their other figures within
       0.03%. ``make retention-schedule`` (outside CI) fails the
       free-step copy and passes the bench on the sample cut to 330 cycles.
       ``tests/test_benches.sh`` plants each new step limit. The balloon
       fault in CI and the 30-sample runs at ss and tt are in
       ``doc/retention.rst``.

Sequential characterisation
---------------------------

The plan's characterisation and verification sections were revised for the
sequential characterisation of the retention flip-flop (issue 9), and a
fresh reviewer read them with the issue. The findings and their fixes are
below. The plan has been corrected for each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 56
     - A search for "SAVE falling before CLK rises" judged on Q alone passes
       with SAVE falling 1 ns after CLK rises, because SAVE never moves Q, so
       the table would hold the search's floor. A RESTORE trial cannot fail
       where the balloon already equals the slave.
     - high
     - The plan now says how such trials are judged: after the SAVE edge the
       slave is loaded with the other level and a RESTORE reads the balloon
       onto Q, and a RESTORE trial starts with the balloon opposite the
       slave. The characteriser's sequences were written that way.
     - The save_setup and save_pulse tables of ``make lib`` hold limits
       inside the search range at both corners (``doc/characterisation.rst``).
   * - 57
     - Yosys's plain ``read_liberty`` stops with "Missing function on
       output Q" on a cell whose Q has only a ``state_function``.
     - medium
     - Q keeps ``state_function : "S"``: with ``function : "IQ"`` signoff's
       logic check follows the ``ff`` group alone and failed a correct cell
       at its first restore (36 of 201 steps, ``signoff run --only logic`` on
       a one-cell scratch configuration on 20 December 2026). The plan says
       that Yosys reads the library with ``read_liberty -lib``, as signoff
       and the synthesis flow do.
     - signoff's liberty check (Yosys item) in CI; synthesis at build step 7.
   * - 58
     - The kit's dfrtp_1 has recovery, removal and pulse width tables on
       RESET_B, which the plan's method table did not produce, so neither
       the reference run nor the project's own dfrtp_1 and aon_dfrtp_1 would
       have them.
     - medium
     - The kit reference run characterises dfrtp_1's clear arc now. A row
       for the clear's recovery, removal and pulse width is in the plan for
       the project's own reset flip-flops, and ``signoff/pending`` holds it
       (``plan:char:reset_constraints``).
     - Build step 6 (issue 16).
   * - 59
     - A 2 ps sweep and a 1 ps bisection of the same correct setup time can
       give answers up to about 1 ps apart, so a test that wants the
       bisection's answer strictly inside the sweep's bracket fails on
       correct code.
     - medium
     - The test asks that the bisection's 1 ps bracket overlap the sweep's
       2 ps bracket.
     - ``tests/test_seq_char.tcl`` (setup_methods_agree).
   * - 60
     - A flip-flop's leakage averaged from 30 to 40 ns still holds the
       preamble's charging currents of its internal nodes.
     - medium
     - The leakage run now averages over two windows, ending at 50 and
       100 us, with Gear integration, and stops unless they agree within 10%
       (the kit's dfrtp_1 moved by 6.2% in one state).
       Gear was needed: with the trapezoidal rule the windows moved by tens
       of picoamperes from one to the next.
     - ``make lib``; ``tests/test_seq_char.tcl`` puts a state just over and
       just under the 10%.
   * - 61
     - With D held and CLK toggling no output switches, so a plan that takes
       internal power only from arcs gives CLK no internal power.
     - medium
     - The plan lists input energy: each input's rise and fall with Q held,
       in each listed state of the others, less leakage. CLK's is taken
       with D at each level.
     - The CLK ``internal_power`` tables of ``lib/`` and signoff's arcs
       check of each pin's energy.
   * - 62
     - CLK falling 0.3 ns after SAVE rises breaks the rule that CLK stays low
       from SAVE until RESTORE has fallen, and OpenSTA reports nothing.
     - low
     - Not a Liberty constraint: while CLK is high the slave holds the value
       that it took at the rising edge, so the balloon copies a settled
       value, and no trial of such a search can fail (finding 56's kind).
       This follows from the schematic and was not simulated. The rule is
       the block's, and the plan's Icarus assertion (the register's CLK is
       0 while VPWR is on between SAVE and the fall of RESTORE) checks it.
     - The block bench (build step 7).

Found after the sequential review
---------------------------------

Findings 63 and 64 came from repair issues and have not been through a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 63
     - Each SAVE or RESTORE search took one stored value, and the hold raced
       CLK's rise, so tables passed sequences losing or slowing the other
       value.
     - high
     - Both values searched, the worse kept. CLK rises 4 ns earlier.
     - ``tests/test_retention_limits.tcl``
   * - 64
     - The RESTORE pulse search raised RESTORE 0.2 ns after CLK loaded the
       slave, so 325 ps passed at tt where a settled slave needs 343 ps.
     - low
     - RESTORE rises 10 ns after CLK falls.
     - ``tests/test_retention_limits.tcl``
