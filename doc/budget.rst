CI budget
=========

CI must end within 60 minutes on a two-core machine. The table holds each
step's budget from the plan beside the time measured for it. When you add a
cell, a bench or a block step, run CI on two cores again and update the table
with the run that measured it.

Measured times come from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on
a fresh clone of commit e38317b, on 20 December 2026. ``taskset`` limits the
run to two cores of an eight-core machine, so the characteriser and the tests
ran two workers. The run was green and took 39 min 6 s in all. A mismatch run
on the machine's other six cores went on at the same time.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - What the measured time covers
   * - Cells, GDS, LEF, extraction
     - 4 min
     - 8 s
     - netlists, layouts, GDS and LEF of nine cells; extraction runs inside
       the characteriser's time
   * - Characterisation, two corners, combinational and sequential
     - 15 min
     - 6 min 1 s, and 1 min 45 s for the kit reference
     - ``make lib``: extraction, 19 ngspice sessions, models and datasheets;
       ``make kit-reference``: the kit's inv_1 and nand2_1 and their
       sign-off. The retention flip-flop is not characterised yet, so no
       sequential time is in it
   * - Block synthesis, place and route
     - 6 min
     - not measured
     - there is no block yet (build step 7)
   * - Project tests
     - 3 min
     - 4 min 43 s, over its budget
     - template (19 s), study (0.5 s), header study (12 s), benches (73 s),
       study cross-checks (82 s), characteriser (89 s), views (3.6 s) and
       pg_pin (4.8 s) tests
   * - Sign-off run, faults included, 2 s retention sleeps
     - 25 min
     - 26 min 23 s, over its budget
     - ``signoff run signoff/uvhold.toml`` with three faults and the header,
       retention and clock-load benches at both corners
   * - Margin
     - 7 min
     -
     -

Two steps run over their shares, and the whole run stays within the hour
with 21 minutes to spare. In the sign-off run the retention bench took about
7 min 20 s of wall time a corner, both corners at once on the two cores
beside the other checks, and the clock-load bench 61 s (tt) and 105 s (ss).
The balloon fault runs the retention row again on the patched copy, at both
corners, which took 14 min 41 s of the faults check's 894 s. The abutment,
logic and arcs checks ran beside the benches and ended after 8 to 10
minutes. The retention bench's cost is its sixteen extracted flip-flops with
resistance: about 6,600 time points, each a KLU solve of the RC netlist,
while the 2 s sleep itself takes only about 100 points.

Outside CI, ``signoff sim signoff/uvhold.toml retention --corner
tt_025C_1v80 --samples 30`` on six cores (``taskset -c 2-7``) took
42 min 53 s on the tree of commit 454b3fa, while the CI run above used the
other two cores.

The header adds about 90 s of characterisation on two workers, since each of
its four arc sessions runs every transient until SLEEP_ACK and VPWR have
settled (44 to 73 s a session), and its bench adds about a minute to the
sign-off run. ``tests/test_header_study.sh`` adds about 10 s to the project
tests (9.8 s with ``taskset -c 0,1`` on the tree of the change on commit
bc35e33), which the table does not include yet.

Outside CI, ``study/header/sweep.sh`` builds and simulates each finger count
in about 45 to 85 s a corner, four variants at once on eight cores: the
sweep of seven counts took 3 min 44 s and that of four counts 2 min 39 s.
``study/header/figures.sh`` took 1 min 16 s and ``study/header/kit_rc.sh``
3 min 48 s on eight cores, all on the tree of commit b6a7335.

The LECTOR inverter takes most of the characterisation time. Its rise tables
run at a 10 ps step until the output passes 82%, which at an 800 ns input
slew means more than a microsecond of simulated time a point, so each of its
two arc sessions takes 70 to 95 s, where an inv_1 session takes about 11 s.
Expect each further LECTOR gate to add about three minutes of CPU time a
corner for each input pin.
