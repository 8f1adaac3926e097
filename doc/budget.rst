CI budget
=========

CI must end within 60 minutes on a two-core machine. The table holds each
step's budget from the plan beside the time measured for it. When you add a
cell, a bench or a block step, run CI on two cores again and update the table
with the run that measured it.

Measured times come from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on
a fresh clone of commit 6b812c6, on 20 December 2026. ``taskset`` limits the
run to two cores of an eight-core machine, so the characteriser and the tests
ran two workers. The run was green and took 6 min 45 s in all.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - What the measured time covers
   * - Cells, GDS, LEF, extraction
     - 4 min
     - 6 s
     - netlists, layouts, GDS and LEF of seven cells; extraction runs inside
       the characteriser's time
   * - Characterisation, two corners, combinational and sequential
     - 15 min
     - 3 min 22 s, and 1 min 3 s for the kit reference
     - ``make lib``: extraction, 13 ngspice sessions (char/char.tcl reported
       201.2 s on 2 workers), models and datasheets; ``make kit-reference``:
       the kit's inv_1 and nand2_1 (57.0 s on 2 workers) and their sign-off.
       No sequential cell exists yet
   * - Block synthesis, place and route
     - 6 min
     - not measured
     - there is no block yet (build step 7)
   * - Project tests
     - 3 min
     - 1 min 49 s
     - template (13 s), study (0.3 s), study cross-checks (57 s),
       characteriser (36 s), views (0.9 s) and pg_pin (2.0 s) tests
   * - Sign-off run, faults included, 2 s retention sleeps
     - 25 min
     - 20 s
     - ``signoff run signoff/uvhold.toml`` with one fault and no benches; the
       retention sleeps are not run yet (build step 4)
   * - Margin
     - 7 min
     -
     -

The LECTOR inverter takes most of the characterisation time. Its rise tables
run at a 10 ps step until the output passes 82%, which at an 800 ns input
slew means more than a microsecond of simulated time a point, so each of its
two arc sessions takes 70 to 95 s, where an inv_1 session takes about 11 s.
Expect each further LECTOR gate to add about three minutes of CPU time a
corner for each input pin.
