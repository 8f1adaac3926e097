CI budget
=========

CI must end within 60 minutes on a two-core machine. The table holds each
step's budget from the plan beside the time measured for it. When you add a
cell, a bench or a block step, run CI on two cores again and update the table
with the run that measured it.

Measured times come from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on
a fresh clone of commit b6a7335, on 20 December 2026. ``taskset`` limits the
run to two cores of an eight-core machine, so the characteriser and the tests
ran two workers. The run was green and took 10 min 11 s in all.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - What the measured time covers
   * - Cells, GDS, LEF, extraction
     - 4 min
     - 6 s
     - netlists, layouts, GDS and LEF of eight cells; extraction runs inside
       the characteriser's time
   * - Characterisation, two corners, combinational and sequential
     - 15 min
     - 4 min 55 s, and 1 min 16 s for the kit reference
     - ``make lib``: extraction, 19 ngspice sessions (char/char.tcl reported
       294.6 s on 2 workers), models and datasheets; ``make kit-reference``:
       the kit's inv_1 and nand2_1 (69.7 s on 2 workers) and their sign-off.
       No sequential cell exists yet
   * - Block synthesis, place and route
     - 6 min
     - not measured
     - there is no block yet (build step 7)
   * - Project tests
     - 3 min
     - 2 min 30 s
     - template (16 s), study (0.4 s), study cross-checks (56 s),
       characteriser (71 s), views (1.9 s) and pg_pin (3.9 s) tests
   * - Sign-off run, faults included, 2 s retention sleeps
     - 25 min
     - 1 min 20 s
     - ``signoff run signoff/uvhold.toml`` with two faults and the header
       bench at both corners; the retention sleeps are not run yet (build
       step 4)
   * - Margin
     - 7 min
     -
     -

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
