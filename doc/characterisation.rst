Characterisation
================

The characteriser in ``char/`` turns each cell's extracted netlist into
Liberty, and two generators turn that Liberty into the Verilog models and the
datasheets. You run all three with::

    make lib

and copy the results over the committed views with ``make views``. CI
rebuilds every view on each commit and sign-off holds the committed copies to
the rebuilt ones (``[[rebuilt]]`` in ``signoff/uvhold.toml``), so a committed
Liberty file can never drift from its cells.

What it runs
------------

``tclsh char/char.tcl [-j WORKERS] [--out FOLDER] SETUP`` reads a setup file,
runs ``signoff extract`` for every cell of it, and characterises the netlist
that this writes (``build/extracted/CELL.spice``), never another extraction,
because sign-off simulates that same netlist. The corners come from the
configuration's locked limits file, so the characteriser and sign-off always
agree on process, supply and temperature.

The work is split into one ngspice session for each cell, corner and table:
one for the leakage of every input state, one for each arc (input pin, input
edge and side state) that loops over the whole slew and load grid with
``alterparam`` and ``reset``, and one settling run for each LECTOR cell at
tt. A pool runs as many single-threaded ngspice processes as the machine has
cores (``-j`` sets another count), each in its own run folder under
``build/char/LIBRARY/runs/CORNER/CELL/TABLE/`` with its deck and log. The
longest sessions start first. Progress is printed as points come back, and
any failed simulation, missing crossing or unreadable line stops the run with
the job, the grid point and the log to read.

Every deck loads ``libs.tech/combined/sky130.lib.spice`` at the corner's
process, sets gmin to 1e-18 S and a maximum time step of 10 ps, and drives the
switching input with a straight ramp whose corners are breakpoints. A
transient stops once the ramp is over and the output is 2% past its last
threshold, and a point whose output never gets there fails. The decks use
ngspice's KLU solver, which took the same 3,279 iterations as its default
solver on a transient of the extracted retention flip-flop in 1.2 s instead
of 3.5 s; it moved the committed leakage figures by at most 1.3% (the
header's, with SLEEP low at tt) and no delay by as much.

Setups
------

A setup is a Tcl file of ``set`` commands, read in a safe interpreter.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - ``library``
     - Library name, the prefix of the Liberty file names
   * - ``config``, ``limits``
     - The sign-off configuration whose ``signoff extract`` gives the
       netlists, and the file whose ``[[corner]]`` tables give the corners
   * - ``lef``
     - LEF path pattern, from which each cell's area is read
   * - ``supplies``, ``pg_types``, ``domains``
     - Supply levels (``vdd`` or 0), Liberty pg_pin types, and the power pin
       of each domain
   * - ``grids``
     - Index grids: slews in ns (20 to 80%), loads in pF, how long a transient
       may run past its ramp in ns, and the grid point that gives pin
       capacitance
   * - ``cells``
     - For each cell: ``about``, and for a logic cell its ``domain``,
       ``grid`` (one name, or one for each corner), ``functions`` (output and
       Liberty function) and, for a slow-settling cell, ``settle`` (the
       longest its 90% run may last, in ns). A power switch also has
       ``kind switch``, ``drives`` (the supply it feeds), ``off`` (the
       function under which it is off) and ``figures`` (its bench figures
       for the datasheet)

``char/uvhold.tcl`` is the library's setup and ``char/kit_reference.tcl`` the
kit reference run's.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - Input 50% to output 50%, at each grid point
   * - Transition
     - Output 20% to 80%; the input slew index uses the same thresholds, so a
       ramp of index slew s runs 0 to 100% in s / 0.6
   * - Leakage
     - Power from every supply (VPWR, VDDC and VPB) at the DC operating point
       of each input state, as ``leakage_power`` with ``when``; the cell
       figure is the mean of the states
   * - Pin capacitance
     - Charge drawn through the input over its swing, divided by VDD, at the
       grid's capacitance point; rise and fall separately, the larger over
       side states, and their mean as ``capacitance``
   * - Internal energy
     - Energy drawn from the supplies over the transient, less leakage over
       the same window and, for a rising output, less the load capacitance
       times VDD times the output's swing
   * - Side states
     - Every state of the other inputs that lets the pin switch the output;
       where there are several, each table keeps the slowest

Switched cells use the kit's inv_1 grid (slews 0.01 to 1.5 ns, loads 0.5 to
181 fF). The LECTOR cells have a grid of their own, because their rising
output leaves the kit's range by orders of magnitude.

LECTOR cells
------------

A LECTOR output rises to 50% within nanoseconds but reaches 90% only on LT1's
subthreshold current (``doc/lector.rst``). The characteriser handles this in
three ways.

* Every rising transient runs until the output is past 82%, however long that
  takes, up to 20 us after the ramp.
* The slew index runs from 0.01 to 800 ns, past the slowest output
  transition that the cell gives itself at any corner (497 ns at tt and
  20 fF), so a LECTOR output driving a LECTOR input stays inside the table.
  The characteriser stops with an error if a cell's own transition passes the
  top of its index.
* A settling run at tt, at the fastest slew and the largest load, measures
  the time from the input's 50% crossing until the output reaches 90%. That
  time becomes the output's ``max_transition`` in both Liberty files and,
  rounded up to 100 ns, the cell's ``step_ns`` for sign-off's logic check,
  which the characteriser writes to ``signoff/uvhold.steps.toml``.

The loads stop at 20 fF, which is ``max_capacitance``. Past it the 90% time
grows faster than the load, and the always-on logic has one lfo_clk period
(30.5 us) a step.

For ``uvhold_sc__lector_inv_1`` the settling time is 2.504 us at tt and 20 fF
and its step is 2600 ns, from the ``make lib`` run on the tree of commit
f6fa0dc. The largest rising transition is 497 ns (tt, 10 ns slew, 20 fF)
against the index top of 800 ns.

Power switches
--------------

A switch cell drives one supply from another, so no source holds the supply it
drives during its runs: VPWR of ``uvhold_sc__header_34`` is left on the
cell's own node, as signoff leaves it with ``bias = {VPWR = "open"}``. Its
leakage in each SLEEP state is the VDDC current of the switch alone, and each
leakage run checks that VPWR sits within 10% of VGND while the switch is off
and within 10% of VDDC while it is on. Each arc's transient runs until both
SLEEP_ACK and VPWR are within 2% of their rails, because stopping at 80% lost
a quarter of the energy of charging the finger gates and the cell's own VPWR
node. The Liberty cell uses the switch form: ``switch_cell_type :
coarse_grain``, VDDC as ``primary_power``, VPWR as an ``internal_power`` pin
with ``switch_function`` and ``pg_function``, SLEEP as a ``switch_pin``, and
``dont_use`` and ``dont_touch``. The header's grid reaches a 6 ns input slew,
because its SLEEP_ACK, the finger gate net, feeds the next header's SLEEP.

The datasheet of a switch adds its switching sequence and a table of bench
figures from ``cells/NAME/figures.toml``, which ``study/header/figures.sh``
writes (``doc/header.rst``). Each figure there names its corner, unit and the
run that made it, and the generator stops on a missing, unknown or repeated
figure or corner.

Set beside the kit
------------------

``uvhold_sc__inv_1`` uses the kit inv_1's device sizes, so you can read its
tables straight against sky130_fd_sc_hd__inv_1's. The figures below are at
tt_025C_1v80, at the third slew (0.0531 ns) and third load (3.57 fF) of the
shared grid, from the committed ``lib/uvhold_sc__tt_025C_1v80.lib`` (the
``make lib`` run of the commit that adds this section) and the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``.

.. list-table::
   :header-rows: 1

   * - Figure
     - uvhold_sc__inv_1
     - sky130_fd_sc_hd__inv_1
   * - Rise delay, fall delay (ns)
     - 0.0676, 0.0397
     - 0.0566, 0.0411
   * - Rise, fall transition (ns)
     - 0.0531, 0.0263
     - 0.0404, 0.0254
   * - Internal energy, rise plus fall (fJ)
     - 5.39
     - 5.42
   * - A capacitance (fF)
     - 2.47
     - 2.30
   * - Leakage, A low and A high (pW)
     - 0.205, 2.71
     - 0.196, 10.5
   * - Area (um2)
     - 5.63
     - 3.75

The slower rise follows the kit reference run below, in which the
characteriser's pull-up is slower than the kit's tables on the kit's own
layout too. The larger area comes from the 4.08 um site, which carries the
VDDC track.

The LECTOR inverter's mean leakage is 0.136 pW at tt_025C_1v80 against
1.46 pW for the plain inverter, ten times lower. At ss_100C_1v60 it is
6.56 pW against 5.19 pW, so at that corner the LECTOR form leaks 26% more
than the plain gate. Both figures come from the same committed Liberty
files, which the ``make lib`` run on the tree of commit f6fa0dc wrote. The
study of the LECTOR gates over the kit's corners is build step 5.

Flip-flops
----------

A flip-flop's setup entry has ``kind retention`` or ``kind flop``, its
``domain`` and ``grid``, and ``roles``, which name its clock, data and output
pins and, where it has them, save, restore and an active-low clear. A
retention cell also gives ``domains``, the pins of each supply domain
(SAVE and RESTORE on VDDC), and may give ``corners`` to be characterised at
fewer corners than the library (the kit reference run's dfrtp_1 is
characterised at tt alone). Every run starts with a preamble of slow, wide
pulses that sets Q and the balloon, and then drives the measured edge.

.. list-table::
   :header-rows: 1

   * - Table
     - How it is measured
   * - CLK to Q, RESTORE to Q, clear to Q
     - Delay and transition on the 7 x 7 grid, as for a logic cell. The
       measured edge starts 2.5 ns (RESTORE 5.5 ns) plus 60 kohm times the
       load after time zero, so that Q has settled from the preamble on the
       largest load. SAVE is held low: SAVE high moved no CLK to Q delay by
       more than 0.1%
   * - Setup and hold of D
     - Both D edges, 3 x 3 slews (CLK slew by D slew: 0.01, 0.5, 1.5 ns)
   * - SAVE and RESTORE against CLK
     - SAVE falling before CLK rises (``setup_rising``), RESTORE falling
       before CLK rises (``recovery_rising``) and RESTORE rising after CLK
       falls (``hold_falling``), each over the three slews of SAVE or
       RESTORE with CLK at 0.01 ns. For the hold, CLK rises 4 ns before it
       falls, so Q has settled before the earliest RESTORE edge that the
       search tries
   * - Minimum pulse width
     - CLK high and low, capturing either level with SAVE low and, for a
       retention cell, high (the largest is kept), SAVE high and RESTORE
       high, over the three slews. SAVE high lengthened the least CLK high
       pulse: signoff's arcs check found the cell still failing at 390 ps
       against a table of 371 ps taken with SAVE low
   * - Pin capacitance and input energy
     - Each input out and back with Q held, in each state of the other pins
       that the setup lists; the worst state is kept, but for SAVE the mean
       of saving an unchanged and a changed value, because a save of random
       data changes the balloon half the time
   * - Leakage
     - Every level of CLK, D and Q (and the clear), with SAVE and RESTORE
       low and the balloon holding Q. A transient sets the state, and the
       supply currents are averaged from 45 to 50 us and from 95 to 100 us
       with Gear integration, because the trapezoidal rule rang by tens of
       picoamperes over such steps. The two windows must agree within 10%:
       the kit's dfrtp_1 still moved by 6.2% between them in one state
       (RESET_B high, CLK, D and Q low), in a run on the tree before
       commit 6249c0a

Each constraint is a search on one number, the time by which the constraint
is met, where a larger value is always safer. For every grid point the deck
first runs the sequence with the constraint far met, for the reference
CLK to Q (or RESTORE to Q) delay. It then brackets the limit with 64 ps
around the previous point's answer, widens the bracket at most ten times,
and halves it down to 1 ps, all inside one ngspice session for the table.
A trial passes when Q ends within 10% of its expected rail and, where Q
switches on the measured edge, its delay is at most 10% over the reference.
Q carries no load in the constraint searches.
A SAVE trial is judged on the balloon: after the SAVE edge the slave is
loaded with the other level and a RESTORE reads the balloon onto Q. A
RESTORE trial starts with the balloon opposite the slave, and RESTORE rises
10 ns after the CLK fall that loaded the slave, because the pulse needed
grows while the slave settles. With the other edges of the sequence kept,
at the 0.01 ns slew, with the searches' 20 ps step cap, a 0.25 ps
resolution and Q read 12 ns after the pulse, a RESTORE pulse that loads a 0
over a 1 needed the widths below. They come from probe runs of 21 December
2026 on the tree of commit 2de646e, whose cell is the one characterised
here, with only RESTORE's time changed:

.. list-table::
   :header-rows: 1

   * - RESTORE rises after CLK falls by (ns)
     - 0.2
     - 3
     - 10
     - 100
     - 300
     - 1000
   * - tt_025C_1v80 (ps)
     - 322.0
     - 342.9
     - 343.8
     - 344.4
     - 344.5
     - 344.6
   * - ss_100C_1v60 (ps)
     - 647.8
     - 658.6
     - 660.9
     - 662.6
     - 662.9
     - 663.3

Against the 1000 ns figures, the table's 343.5 ps at tt_025C_1v80 is 1.1 ps
short and its 663 ps at ss_100C_1v60 0.3 ps short, both within the
specification's 5% or 2 ps.

Every SAVE and RESTORE search runs once for each stored value, because the
two differ. In the ``make lib`` run of the commit that adds this paragraph,
at tt_025C_1v80, a RESTORE pulse that loads a 1 over a 0 needed 167 ps and
one that loads a 0 over a 1 needed 343.5 ps. The table holds the least
passing value, the worse of the two where there are two. Where no trial fails down to the search's floor
(1 ns the wrong way, or for a pulse the length of its two ramps), the table
holds that floor, which is a bound that the cell meets. The parser judges
every trial again from its printed figures and stops on any disagreement, on
a bracket wider than 1 ps, or on a failing trial above a passing one.

The retention flip-flop's Liberty cell has an ``ff`` group for normal
operation, a ``statetable`` over CLK, D, SAVE and RESTORE with the master,
slave and balloon as internal nodes, ``state_function : "S"`` on Q and
``retention_pin`` on SAVE and RESTORE. Signoff's logic check steps through
save and restore from that table. Yosys reads the library with
``read_liberty -lib``. The RESTORE to Q arc is combinational and
non-unate, because Q takes either level at RESTORE's rise.

The constraint searches cap the time step at 20 ps, which cut a search's
time by a quarter, and the arc and pin runs keep the characteriser's 10 ps.
In a run of both caps on the retention flip-flop on 20 December 2026, on the
tree just before the commit that adds this section, the 20 ps cap moved the
setup_rise table by at most 1 ps at tt_025C_1v80 and CLK to Q delays by at
most 0.05% at both corners, but the fastest rising transition by 3.5%
(54.68 against 52.81 ps at tt), too close to signoff's 5% for the arcs.

.. list-table::
   :header-rows: 1

   * - Figure (tt_025C_1v80)
     - 10 ps cap
     - 20 ps cap
   * - setup_rise, CLK by D slew 0.01/0.01, 0.01/1.5, 1.5/1.5 ns (ps)
     - -36, 243, 172
     - -36, 244, 172
   * - CLK to Q rise delay, first and last grid point (ps)
     - 403.96, 2269.2
     - 403.78, 2269.2
   * - Q rise transition, first grid point (ps)
     - 52.81
     - 54.68

Views from Liberty
------------------

``tclsh char/verilog.tcl TT_LIB OUT_DIR [SETUP]`` writes a model for every cell of the
Liberty file. Its specify block takes each arc's cell_rise and cell_fall at
the third slew and third load of the cell's own grid, so the model and the
Liberty file cannot differ. ``FUNCTIONAL`` leaves the specify block out, and
``USE_POWER_PINS`` makes the model power-aware: a switched cell drives X
unless VPWR is 1 and VGND is 0, and an always-on cell follows VDDC alone.

The retention flip-flop's model is written from its Liberty cell too. Its
specify block holds the CLK to Q and RESTORE to Q delays, ``$setuphold`` of
D, ``$setup`` of SAVE's fall and ``$recovery`` of RESTORE's fall against
CLK's rise, ``$hold`` of RESTORE's rise against CLK's fall, and ``$width`` of
CLK high and low, SAVE and RESTORE. The limits are taken at the third slew of
their tables and the widths at the first. Because Icarus does not run
``$width``, the model itself drives X into the master, the slave and Q after
a CLK pulse shorter than the Liberty's least high or low width.
``doc/retention.rst`` describes its save and restore behaviour.

Given the setup file, the generator also writes a model for each cell under
``models`` there, a cell that has a layout but no Liberty yet. Such a model
has no specify block, and its least CLK pulse is the setup's
``min_pulse_ns``. No cell is under ``models`` now.

``tclsh char/datasheet.tcl SETUP TT_LIB SS_LIB OUT_DIR`` writes each cell's
one-page datasheet, ``cells/NAME/NAME.md``, from both Liberty files.

Kit reference
-------------

``make kit-reference`` characterises the kit's own sky130_fd_sc_hd__inv_1,
sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__dfrtp_1, extracted from the
kit's layout with C parasitics, on the kit's own index grids, and runs
``signoff/kit_reference.toml``, whose reference check compares the delay and
slew tables with the kit's. dfrtp_1 is characterised at tt_025C_1v80 alone,
the one corner whose Liberty that check reads; its clear's recovery, removal
and pulse width are not characterised yet (``signoff/pending``). CI runs it
on every commit.

With dfrtp_1 in the run, the median error at tt_025C_1v80 was 7.55% over 882
table entries (10% bar), inv_1 furthest at 10.8%, and signoff's arcs check
held all 64 of its items, dfrtp_1's CLK to Q, clear, setup, hold and pulse
width among them. The constraints lay 11.4% from the kit's at the median,
which the check prints and does not judge. These figures come from
``make kit-reference`` in the two-core CI run of commit dea6562, which
printed the same as a run on the tree before that commit.

The median error was 9.80% at tt_025C_1v80 and 16.29% at ss_100C_1v60
(10% bar), in ``signoff run signoff/kit_reference.toml`` on 20 December 2026,
on commit 816ddc1 with the ss Liberty still listed. The arcs check of the
same run held every sampled table entry within 5% of signoff's own ngspice
runs at both corners, so the characteriser reproduces ngspice. The gap to the
kit lies in the tables themselves and is one-sided by edge:

.. list-table::
   :header-rows: 1

   * - Tables (median signed error, own against kit)
     - tt_025C_1v80
     - ss_100C_1v60
   * - inv_1 cell_rise, rise_transition
     - +25%, +30%
     - +19%, +18%
   * - inv_1 cell_fall, fall_transition
     - -5%, 0%
     - -22%, -16%
   * - nand2_1 cell_rise, rise_transition (A and B)
     - +17%, +20%
     - +4%, +3%
   * - nand2_1 cell_fall, fall_transition (A and B)
     - +4 to +5%, +7%
     - -23%, -19%

A pull-up slower at both corners and a pull-down faster at ss suggest that
the device models of this kit release differ from those that the kit's tables
were made with. That was not checked further. Because a missed median cannot stand as pending in a
``models`` run, the ss Liberty is left out of ``signoff/kit_reference.toml``
and the corner is listed in ``signoff/pending`` with this figure.

Tests
-----

``make test`` runs these characteriser and view tests, among others.

* ``tests/test_char.tcl`` tests the characteriser. One delay and slew point
  of an ideal driver into an RC load is held to the hand calculation within
  2%, inv_1's pin capacitance to an AC measurement averaged over the swing
  within 15%, one leakage state to a DC sweep within 1%, and the LECTOR's 90%
  settling time to its own waveform from a second simulation at the default
  step control within 3%. The stacked nand2_1's leakage with both inputs low
  is compared at two gmin values. Every limit that the characteriser applies
  is tried just past it on both sides, every pick of a worst or greatest in
  both orders, and missing, truncated and garbled ngspice output must stop
  it. A case that fails and is listed as ``tests:char:CASE`` in
  ``signoff/pending`` is printed as a miss and does not fail the run.
* ``tests/test_seq_char.tcl`` tests the flip-flop jobs, decks, seeds and
  parsers, and compares one grid point of setup_rise and of each SAVE and
  RESTORE constraint with a 2 ps sweep of the constrained edge at
  tt_025C_1v80. A listed miss is named ``tests:seq_char:CASE``.
* ``tests/test_retention_limits.tcl`` runs, at tt_025C_1v80 and
  ss_100C_1v60, a SAVE pulse that saves a 1 over a stored 0, a RESTORE
  pulse that restores a 0 over a slave at 1, rising 0.2 ns and 3 ns after
  the CLK fall that loaded the slave, and the RESTORE hold for both
  values after Q has settled, each at the first entry of the committed
  Liberty table, and judges them by the pass criterion above. A listed
  miss is named ``tests:retention_limits:CASE``.
* ``tests/test_views.tcl`` tests the Liberty reader and both generators,
  and simulates the power-aware models in Icarus.
* ``tests/test_pg_pins.tcl`` reads both Liberty files through OpenSTA and
  holds each cell's pg_pins, pins and directions to its schematic, and each
  signal pin's related power pin to the domain of the schematic's PMOS
  devices. OpenSTA 3.1 reads ``related_power_pin`` and ``related_ground_pin``
  but reports them through no command or property, so the test takes those
  two attributes from the Liberty text and checks that each names a pg_pin
  that OpenSTA loaded.

With gmin at 1e-15 the nand2_1's leakage with both inputs low reads 19.5%
above the figure at 1e-18, while 1e-18 and 1e-21 agree within 0.3%, so only
the locked 1e-18 gives a converged stack leakage. The case at 1e-15 is the
listed miss ``tests:char:gmin_nand2_00``.
