Retention flip-flop
===================

``uvhold_sc__retention_dff_1`` is the compare register's flip-flop. It is a
positive-edge master-slave flip-flop on VPWR with a balloon latch on VDDC, so
it keeps its value while the header holds VPWR at ground. It has no reset.

Circuit
-------

The schematic is ``cells/uvhold_sc__retention_dff_1/uvhold_sc__retention_dff_1.sch``.
Every pfet is a pfet_01v8_hvt and every nfet an nfet_01v8, all at
L = 0.15 um. Every device is 0.42 um wide except the output inverter.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Stage
     - Supply
     - Devices and function
   * - Local clock buffer
     - VPWR
     - Two inverters, 0.42/0.42 um. CLK drives only the first one, whose
       output (clk_n) and the second one's (clk_p) drive the clocked devices.
   * - Master
     - VPWR
     - A transmission gate from D, open while CLK is low, an inverter, and a
       feedback inverter clocked to hold while CLK is high.
   * - Slave
     - VPWR
     - A transmission gate from the master, open while CLK is high, an
       inverter, and a feedback inverter clocked to hold while CLK is low.
       The feedback inverter also carries a series pair gated by RESTORE,
       so it lets go while the balloon drives the slave.
   * - Output
     - VPWR
     - An inverter of 0.65/1.0 um from the slave to Q.
   * - SAVE and RESTORE buffers
     - VDDC
     - Two inverters each, giving the true and inverted forms.
   * - Balloon
     - VDDC
     - A transmission gate from the slave, open while SAVE is high, an
       inverter, and a feedback inverter cut off while SAVE is high.
   * - Restore gate
     - (between)
     - A transmission gate from the balloon's inverter to the slave, open
       while RESTORE is high.

Every latch holds through clocked feedback, so no write is a ratioed fight
and the cell behaves the same at all five of the kit's process corners. With
SAVE and RESTORE low, both transmission gates between the slave and the
balloon are off, with their gates at the VDDC rails, so a collapsing VPWR
cannot reach the balloon.

Save and restore sequence
-------------------------

You run the sequence below. The block's state machine does it once per
sleep.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Step
     - Signal and time
     - What holds the value
   * - 1
     - The last write: a rising CLK edge, then CLK held low.
     - The slave, on VPWR.
   * - 2
     - SAVE high for at least one pulse width, then low.
     - The slave, and the balloon from SAVE rising on.
   * - 3
     - SLEEP rises. The header turns off and discharges VPWR.
     - The balloon, on VDDC alone.
   * - 4
     - SLEEP falls after the sleep interval. Wait until VPWR is back.
     - The balloon. The master and slave power up in any state.
   * - 5
     - RESTORE high for at least one pulse width, then low. CLK is still
       low.
     - The balloon drives the slave, and Q shows the stored value.
   * - 6
     - CLK may run again.
     - The slave, on VPWR.

CLK must be low from step 2 until RESTORE has fallen, SAVE and RESTORE must
never be high together, and both must be low while SLEEP is high. With CLK
high during RESTORE, the master and the balloon drive the slave at once
(review finding 6).

Layout
------

The layout is ``uvhold_sc__retention_dff_1.tcl``, on the shared procedures
of ``layout/uvhold.tcl``. It is 35 sites wide (16.10 um), 65.688 um2, which is
2.63 times the 25.02 um2 of sky130_fd_sc_hd__dfrtp_1. Every gate column holds
an nfet under a pfet. A column's two gates share one poly line, or are split
where the nfet and the pfet take different nets, as in each transmission gate
and clocked inverter. Nodes that join an nfet to a pfet run as li1 strips
between the diffusions. Gate contacts sit on five rows between the
diffusions, and the gate nets run along those rows on met1 and met2, so the
cell's met2 is an obstruction below the VDDC track. The script places the
gates from a table of segments and the nets from a table of trunks, and it
moves each segment right until its pin lies on a vertical track.

The area misses the target of 1.5 times dfrtp_1, and ``signoff/pending``
holds the row. A joined node's li1 strip must keep 0.17 um from the gate
contacts on either side, which sets 0.53 um between those gates, and the
cell's 42 transistors take 21 columns in one row.

drc, abutment, lvs, pex, lef, original and rebuilt pass for the cell in the
CI run of commit e38317b, which printed its area, 65.688 um2, and its wiring
capacitance, 31.6 fF.

Models
------

``char/verilog.tcl`` writes the cell's Verilog model from its entry under
``models`` in ``char/uvhold.tcl``, since the cell has no Liberty until its
sequential characterisation. In the power-aware form (``USE_POWER_PINS``) the
master, the slave and Q go to X while VPWR is not 1, the balloon follows the
slave while SAVE is high and keeps its value while VDDC is 1, and RESTORE
loads the slave from the balloon. A CLK pulse, high or low, shorter than the
stated minimum of 0.5 ns drives X into the master, the slave and Q, because
Icarus does not run ``$width``. The 0.5 ns figure is provisional until the
characterisation measures the pulse width. ``tests/test_views.tcl`` gives the
model a 0.1 ns pulse, high and low, and expects X (review finding 31).

signoff's logic check runs the extracted cell against this model with
``legal = "!(SAVE & RESTORE) & !(CLK & RESTORE)"``, the datasheet's rule, and
passed at both corners in the CI run of commit e38317b.

Retention bench
---------------

``benches/retention.sp`` switches VPWR through two daisy-chained
``uvhold_sc__header_34`` and loads it with sixteen extracted flip-flops (the
even ones store a 0, the odd ones a 1) and the kit cells of the write path:
sky130_fd_sc_hd__dlclkp_1, inv_1, nor2_1 for the clock hold, buf_2 for the
clock, and a buf_1 on VPWR for each D net, so D collapses with VPWR. Each Q
carries 5 fF. One bus clock edge at 4 ns stores the data, the hold keeps CLK
low from 10 ns on, SAVE is high from 14 to 18 ns, SLEEP rises at 24 ns and
falls after 0xFFFF lfo_clk cycles of 30.5176 us (2.0 s), RESTORE rises 20 ns
later for 4 ns, and Q is read 10 ns after RESTORE falls.

The step is capped at 50 ps in five short windows around the write, the
save, the collapse of VPWR, the wake (10 ps there, for the dip in VPWR) and
the restore, and grows to 0.5 ms in the sleep. The deck checks after the run
that no step in a window passed its cap, and it stops if a window holds no
point, if Q is wrong before the save, if a balloon net cannot be read, or if
VPWR is not back before RESTORE rises. It uses KLU, which factors the
extracted netlists about six times faster than ngspice's default solver with
the same figures.

The figures below come from the CI run of commit e38317b on two cores
(``taskset -c 0,1``). Levels are fractions of VDDC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_100C_1v60
   * - q0_restored
     - -0.05 to 0.1
     - 6.0e-9
     - -9.1e-8
   * - q1_restored
     - at least 0.9
     - 0.99999997
     - 0.9999998
   * - vpwr_asleep
     - -0.05 to 0.01
     - 5.9e-8
     - 3.2e-7
   * - vpwr_min
     - at least -0.05
     - -0.0271
     - -0.0267
   * - balloon_margin
     - printed
     - 0.9953
     - 0.9975
   * - wake_ns (SLEEP falling to VPWR at 90%)
     - printed
     - 0.859
     - 1.250

balloon_margin is the lowest distance of any balloon net from the rail
opposite to the level it holds, from SLEEP rising to RESTORE rising. The
lowest VPWR comes at the wake, when SLEEP_ACK falls and couples into VPWR
through the finger gates while the discharge nfet turns off. In that run
each corner took about 7 min 20 s of wall time, both at once on the two
cores beside the other checks.

``tests/test_benches.sh`` runs the deck's own measurement code on behavioural
stand-ins of every cell, with values planted just past each of its checks
and the worst flip-flop placed first and last.

Balloon fault
-------------

``tests/faults/balloon_on_vpwr.patch`` moves the balloon's two pfet sources
from VDDC to VPWR in the schematic and in the layout. In
``signoff sim signoff/uvhold.toml retention`` on a patched copy of the
working tree shortly before commit 454b3fa (the same cell, with the bench's
grid points still 1.8 caps apart), every flip-flop woke as 0 at ss_100C_1v60 (q1_restored
-1.1e-7), while at tt_025C_1v80 the floating balloons still held 0.22 of
VDDC after 2 s and woke right (q1_restored 1.0, balloon_margin 0.218), and
q0 was met at both corners. The fault entry therefore names retention_q1,
and the CI run of commit e38317b caught it there (q1_restored -9.2e-8 at
ss_100C_1v60). The plan's finding 53 records that the fault is seen at the
slow corner only.

CLK held high through RESTORE
-----------------------------

A copy of the retention bench with a 2 ms sleep, D inverted after the wake,
the clock hold dropped 5 ns after SLEEP falls and the bus clock raised 10 ns
after it and held high through RESTORE, ran outside CI as
``signoff sim`` on a scratch configuration on the tree of commit 454b3fa.
Every flip-flop that stored a 0 read the new D after RESTORE at both corners
(q0_restored 1.0), because the master's nfet path through the slave's
transmission gate overpowers the balloon inverter's hvt pull-up, while every
stored 1 came back (q1_restored 1.0). This is the case of review finding 6,
and the reason for the datasheet's rule on CLK.

Mismatch
--------

``taskset -c 2-7 signoff sim signoff/uvhold.toml retention --corner
tt_025C_1v80 --samples 30`` on the tree of commit 454b3fa ran the retention
bench at tt over 30 mismatch samples with the seeds 1 to 30. Every sample met
every row. Over the samples, q0_restored lay between 6.0e-9 and 7.6e-9,
q1_restored at 1.0, vpwr_asleep between 5.4e-8 and 6.3e-8, vpwr_min between
-0.0278 and -0.0262 (sigma 4.4e-4), balloon_margin between 0.9940 and 0.9952,
and the wake time between 0.83 and 0.89 ns. The run took 42 min 53 s of wall
time on six cores, beside a CI run on the other two.

An earlier run of the same command, on the bench as it was before commit
454b3fa, stopped in 2 of the 30 samples (seeds 6 and 23) on the deck's own
step check, with 62 and 90 ps steps in the restore window against its 50 ps
cap. The grid points were then 1.8 caps apart. They are now 0.95 caps apart,
so a step between two of them can never pass the cap.

Clock load
----------

``benches/clock_load.sp`` drives the CLK of the extracted cell and of
sky130_fd_sc_hd__dfrtp_1 in one deck, each from its own sources, with D held
low and held high and SAVE, RESTORE low and RESET_B high. The CLK
capacitance is the charge that the CLK source delivers over an edge divided
by the swing, the mean of the rising and falling edges with D low, over four
cycles of 4 ns. The energy a cycle is what the cell's own supplies deliver
over the same cycles, leakage included, and the CLK sources' energy is not
counted. The figures below come from the CI run of commit e38317b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - clk_cap_ff (retention_dff_1)
     - 1.838
     - 1.789
   * - kit_clk_cap_ff (dfrtp_1)
     - 2.072
     - 2.024
   * - clk_cap_ratio (limit at most 1.0, target 0.7)
     - 0.887
     - 0.884
   * - energy_per_cycle_fj, D low
     - 46.75
     - 37.47
   * - kit_energy_per_cycle_fj, D low
     - 42.88
     - 34.08
   * - energy ratio (target 0.5)
     - 1.090
     - 1.099
   * - energy_per_cycle_d1_fj, D high, ours and the kit's
     - 45.21 and 42.86
     - 36.29 and 34.14

The CLK load meets its locked row but not the target of 0.7. The first
clock inverter is already at the least widths of its devices, 0.42/0.42 um.
The energy a cycle misses its target of half the kit's. On the schematic the
cell draws 0.96 times the kit's energy, and the clock nets' wiring, about
7 fF on clk_n and clk_p together, adds the rest. ``signoff/pending`` holds
both targets.

Each figure has a second method in the same deck, bounded by a goal in
``signoff/uvhold.toml``. The small-signal CLK capacitance, from a 100 MHz AC
source with CLK held at 0 and at VDDC, lies between half and all of the
charge over swing, since the overlap and channel charge count up to twice
over a full swing. It read 0.797 (tt) and 0.811 (ss) of it for our cell,
and a doubled or halved charge would put it near 1.7 or 0.4. The energy a
cycle from the mean supply current at an 8 ns period agreed with the 4 ns
figure within 0.1%.
