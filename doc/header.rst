Header switch
=============

``uvhold_sc__header_34`` cuts the sleep domain off VDDC. It passes VDDC to
VPWR through 34 pfet_01v8_hvt fingers while SLEEP is low, and while SLEEP is
high it turns them off and pulls VPWR to VGND through an nfet_01v8 discharge
device. Its datasheet, ``cells/uvhold_sc__header_34/uvhold_sc__header_34.md``,
gives the pins, timing and bench figures; this page explains the circuit, the
layout and how the finger count was chosen.

Circuit
-------

Two inverters on VDDC buffer SLEEP onto one net. That net gates every finger
and the discharge device and leaves the cell as SLEEP_ACK, so a chain of
headers switches one after another, each starting when the one before has
moved its own finger gates.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Size (um)
     - Connection
   * - Fingers, 34
     - pfet_01v8_hvt
     - W 3.72, L 0.15 each
     - VDDC to VPWR, gate SLEEP_ACK, body VPB
   * - Discharge device
     - nfet_01v8
     - W 0.42, L 0.15
     - VPWR to VGND, gate SLEEP_ACK
   * - Buffer, two inverters
     - pfet_01v8_hvt, nfet_01v8
     - W 1.0 and 0.65, L 0.15
     - on VDDC, SLEEP to SLEEP_ACK

SLEEP_ACK is the finger gate net, so its edges are slow: at ss and 50 fF it
rises in 3.0 ns and falls in 1.4 ns (20 to 80%). The header is therefore
characterised on its own grid, with input slews up to 6 ns, so that its SLEEP
accepts the SLEEP_ACK of the header before it. The slow gate edge also spreads
the wake-up current.

Layout
------

The header is drawn on ``uvhold_site_2x`` (0.46 x 8.16 um), as the kit draws
its own double-height cells: VGND on both long edges, VPWR in the middle, and
one n-well over the middle. It fits a double row whose lower half is an R0 row
and whose upper half is flipped, which is what ``initialize_floorplan
-additional_sites uvhold_site_2x`` gives. Each finger runs through the whole
n-well, under the VPWR rail, from 2.22 to 5.94 um. Each drain column joins the
VPWR rail on li1 and met1, and each source column is cut where it meets the
rail and tied to the VDDC track on its side by an mcon and via1 stack. The two
VDDC tracks (y 3.23 and 4.93 um) are joined by a met2 bar over every source
column, so VPWR, VDDC and VPB are each one piece. VGND and VNB are in two
pieces, one at each edge, which the rows join. The buffer and the discharge
device sit at the left end: the buffer as an R0 pair of inverters, and the
discharge device in the lower p-well with its drain run up to the VPWR rail on
li1. A poly bar below the n-well joins all the finger gates.

``set fingers 34`` at the top of
``cells/uvhold_sc__header_34/uvhold_sc__header_34.tcl`` sets the finger count;
the cell is 3.445 um plus 0.43 um a finger wide, rounded up to whole sites.
A new count is that line, the ``mult`` of device F in the schematic and the
cell's name, then ``make cells``. ``study/header/sweep.sh`` makes such
variants in copies of the project.

The discharge device takes a column 0.95 um wide over the 4.08 um lower row,
3.9 um\ :sup:`2`, against 7.51 um\ :sup:`2` for
sky130_fd_sc_hd__lpflow_bleeder_1, the kit's discharge cell. The whole header
is 40 sites, 18.4 x 8.16 um, 150.1 um\ :sup:`2`.

The bench and its stand-in load
-------------------------------

``benches/header.sp`` runs at both corners on the extracted header
(``parasitics = "rc"``). It feeds one VPWR rail of the planned floorplan from
two headers at the VDDC strap positions (x = 16.1 and 48.3 um), chained
SLEEP_ACK to SLEEP. The rail is a ladder of eight 8.05 um segments of a
0.48 um met1 rail at 0.125 ohm a square (2.096 ohm a segment). Two
sky130_fd_sc_hd__dfrtp_1 sit at the middle of each segment with 30 fF on each
Q, and the clock path (dlclkp_1, inv_1, nor2_1 and buf_2 of the kit) at the
middle of the row. The bench starts asleep, wakes the rail through SLEEP,
writes 0x0000 and then 0xFFFF on 50 MHz bus_clk edges, and sleeps again.

Because the whole switched load sits on one rail fed by only two headers, and
the other double rows' headers do not help through the VPWR straps, the
stand-in is pessimistic. The finger count chosen from it is provisional; the
header bench on the routed block's extracted switched netlist sets the final
count at build step 7, and ``signoff/pending`` holds that run.

The bench caps its step at 10 ps around the wake and the writes and at
100 ps around the discharge, with a 2 ns maximum elsewhere. With every one of
those halved, in a copy run by ``signoff sim`` on a scratch configuration on
the tree of commit c4b3cc7, every figure moved by 0.1% or less at both
corners: droop_mv from 39.652 to 39.654 mV at tt and from 29.666 to
29.662 mV at ss, wake_ns by 0.03% and inrush_ma by 0.1% at most.

Signoff extracts the kit's cells with capacitance only, whatever
``parasitics`` says (a 'tool:' row in ``signoff/pending``).
``study/header/kit_rc.sh`` stands in for that: it extracts the five kit cells
with resistance in Magic, swaps them into copies of signoff's own run folders,
and reruns the bench. Magic's RC netlists of the kit cells held 59 to 85% more
capacitance than the C-only ones, so the script also runs them with the
C-only capacitors. With those, the droop is 36.5 mV at tt and 26.0 mV at ss,
8% and 12% below signoff's 39.7 and 29.7 mV, because the cells' own rail
resistance slows their current pulses; the on-resistance moves by under 0.5%
and the off leakage by under 0.4%. The C-only kit cells are therefore the
pessimistic case, and the finger count below stands. That run took 3 min
48 s on eight cores, on the tree of this change on commit 0a24632. The
header's own RC netlist from ``signoff extract`` holds the same 52.5 fF in
all as its C-only extraction. ``study/header/kit_rc.sh --compare`` redoes the
log checks and the table from the last run's folder (``--work``, by default
``build/kit_rc``) without running anything again.

Finger count
------------

The sweep, ``study/header/sweep.sh 12 16 20 24 28 32 40`` and then
``study/header/sweep.sh 34 36 38 48``, built each variant's layout and ran the
bench on it at both corners, on the tree of this change on commit 0a24632.

.. list-table:: Header bench against the finger count
   :header-rows: 1

   * - Fingers
     - Droop tt (mV)
     - Droop ss (mV)
     - Wake tt (ns)
     - Wake ss (ns)
     - Inrush tt (mA)
     - Inrush ss (mA)
   * - 12
     - 99.3
     - 73.2
     - 0.540
     - 0.748
     - 1.56
     - 0.848
   * - 16
     - 77.4
     - 57.7
     - 0.590
     - 0.823
     - 1.65
     - 0.883
   * - 20
     - 63.6
     - 47.6
     - 0.645
     - 0.908
     - 1.70
     - 0.897
   * - 24
     - 54.1
     - 40.5
     - 0.703
     - 0.997
     - 1.72
     - 0.910
   * - 28
     - 47.2
     - 35.3
     - 0.764
     - 1.088
     - 1.73
     - 0.921
   * - 32
     - 41.9
     - 31.3
     - 0.827
     - 1.180
     - 1.74
     - 0.930
   * - 34
     - 39.7
     - 29.7
     - 0.858
     - 1.227
     - 1.75
     - 0.934
   * - 36
     - 37.7
     - 28.2
     - 0.889
     - 1.273
     - 1.75
     - 0.937
   * - 38
     - 35.9
     - 26.8
     - 0.919
     - 1.318
     - 1.75
     - 0.938
   * - 40
     - 34.3
     - 25.6
     - 0.946
     - 1.361
     - 1.75
     - 0.936
   * - 48
     - 29.3
     - 21.8
     - 1.065
     - 1.542
     - 1.75
     - 0.938

tt is the worse corner for droop, because at 1.8 V the load's switching
current rises more than the header's resistance falls. The choice keeps a 20%
margin under the specification's 50 mV, so that the droop is at most 40 mV at
both corners. The margin covers the wiring that the stand-in leaves out
(straps and vias). It does not cover the kit's fast corner, which the
specification leaves to the next release: at ff, 1.80 V and 25 C the
stand-in droops past the specification's 50 mV, so that corner will need
its own finger count. The smallest count that holds the margin is 34
(39.7 mV at tt), against 28 with no margin. On the planned floorplan that is 34 fingers times 16 headers, 544
fingers or 2,024 um of pfet_01v8_hvt and 2,402 um\ :sup:`2` of headers.

On-resistance
-------------

``study/header/figures.sh`` runs the bench at both corners through
``signoff sim signoff/uvhold.toml header`` and then a DC operating point of
the extracted header alone (``study/header/ron.sh``), loaded by the first
header's peak current in the bench's write window. The bench gives the
on-resistance as the drop across the first header over its current at that
peak. The hand figure is one schematic finger's resistance at 5 mV, from a DC
sweep, divided by 34. These runs were made on the tree of this change on
commit 0a24632. The script writes the figures into
``cells/uvhold_sc__header_34/figures.toml``, which the datasheet reads. To
check a new run against that file without changing it, give another file with
``--out``.

.. list-table:: On-resistance of uvhold_sc__header_34
   :header-rows: 1

   * - Corner
     - Bench (ohm)
     - DC point, extracted (ohm)
     - DC point, schematic (ohm)
     - One finger / 34 (ohm)
     - Load (mA)
   * - tt_025C_1v80
     - 40.56
     - 40.71
     - 31.51
     - 31.00
     - 0.953
   * - ss_100C_1v60
     - 49.77
     - 50.01
     - 41.25
     - 40.21
     - 0.584

The bench and the DC point of the extracted header agree within 0.5% at both
corners. The extracted header is 29% (tt) and 21% (ss) above the same header
as drawn in the schematic, which is the resistance of its contacts, li1, met1
rail and met2 tracks, where the plan estimated 14 to 18%. The schematic header
is 1.6% and 2.6% above one finger over 34, because the fingers sit at 30 and
39 mV instead of 5 mV.

Other figures
-------------

From the same runs, at tt and ss: the off leakage, the VDDC current of the
whole bench with SLEEP high, is 0.142 and 0.465 nA. The wake time from SLEEP
falling to the lowest cell's VPWR at 90% is 0.858 and 1.227 ns, with an
inrush of 1.75 and 0.93 mA. VPWR falls below 5% of VDDC 7.8 and 12.0 ns after
SLEEP rises. The off leakage is mostly the n-well junctions of the kit's
cells, whose wells stay on VDDC; the header alone leaks 62.6 and 95.5 pW with
SLEEP high (Liberty, ``make lib``).

Insertion by OpenROAD
---------------------

``make pdn-smoke`` (``block/pdn_smoke.tcl``, not part of CI) runs pdngen on
the planned floorplan with the header. The installed OpenROAD accepts its LEF
as it is and inserts 16 headers, two straps times eight double rows, with no
PDN warning, chained from SLEEP through every header. It places each header
where its full-width VDDC tracks first cover the strap, so the column under
the strap at x = 16.1 um starts 1.38 um past the core's left edge, and the
check fails there. That placement is an item of build step 7 in
``signoff/pending``.

Tests
-----

``tests/test_header_study.sh`` (part of ``make test``) runs the four study
scripts in scratch copies of the project, with stand-in ``signoff``,
``ngspice``, ``git`` and ``xschem`` commands first on the path that replay the
logs in ``tests/cases/header_study``. It checks the figures, the sweep's row
order and the RC comparison, and that a missing, garbled or failed run stops
each script with a message. It takes about 10 s.

The fault
---------

``tests/faults/header_finger_gate_cut.patch`` stops the middle finger's gate
poly short of the gate bar in the layout alone. The finger's gate then floats
while the schematic still drives it, and ``signoff run signoff/uvhold.toml``
checks that lvs fails on it.
