CI budget
=========

CI must end within 60 minutes on a two-core machine. The table holds each
step's budget from the plan beside the time measured for it. When you add a
cell, a bench or a block step, run CI on two cores again and update the table
with the run that measured it.

Measured times come from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
on a fresh clone of commit cc997a4, on 21 December 2026. ``taskset`` limits
the run to two cores of an eight-core machine, so the characteriser and the
tests ran two workers. Short test runs used the other six cores for about
two minutes during its characterisation. The run was green and took
42 min 21 s in all. The column beside it holds the two-core run of commit
79656e3 (32 min 38 s in all, nothing else on the machine), before the
retention flip-flop's sequential characterisation.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - Commit 79656e3
     - What the measured time covers
   * - Cells, GDS, LEF, extraction
     - 4 min
     - 6 s
     - 7 s
     - netlists, layouts, GDS and LEF of nine cells; extraction runs inside
       the characteriser's time
   * - Characterisation, two corners, combinational and sequential
     - 15 min
     - 15 min 36 s, over its budget, and 2 min 26 s for the kit reference
     - 4 min 46 s and 1 min 25 s
     - ``make lib``: extraction, 59 ngspice sessions (928 s on two
       workers), models and datasheets; the retention flip-flop's 40
       sessions took 1,476 worker-seconds of it, about 12 min 18 s of the
       wall time. ``make kit-reference``: the kit's inv_1, nand2_1 and
       dfrtp_1 (134 s on two workers, 158 worker-seconds of it dfrtp_1's
       at tt) and their sign-off
   * - Block synthesis, place and route
     - 6 min
     - not measured
     - not measured
     - there is no block yet (build step 7)
   * - Project tests
     - 3 min
     - 4 min 25 s, over its budget
     - 3 min 16 s
     - template (16 s), study (0.3 s), header study (9 s), benches (45 s),
       study cross-checks (42 s), characteriser (45 s), sequential
       characteriser (67 s), retention limits (19 s), views (17 s) and
       pg_pin (4 s) tests
   * - Sign-off run, faults included, 2 s retention sleeps
     - 25 min
     - 19 min 45 s
     - 22 min 58 s
     - ``signoff run signoff/uvhold.toml`` with three faults and the header,
       retention and clock-load benches at both corners; logic, arcs and
       spec took 369 s, 556 s and 426 s side by side, and faults 628 s
   * - Margin
     - 7 min
     -
     -
     -

The characterisation and the project tests ran over their shares by 36 s
and 1 min 25 s, and the whole run stayed within the hour with 17 min 39 s to
spare. Expect several minutes either way from one run to the next: the
two-core run of commit dea6562, with another CI run on the other six cores,
took 53 min 42 s, 20 min 38 s of it in the characterisation, and the
two-core runs of commits e38317b and 79656e3 took 39 min 6 s and
32 min 38 s before the sequential characterisation.

The retention flip-flop's characterisation costs most in its arcs and
constraint searches. Its four 7 x 7 arc sessions a corner (CLK and RESTORE to
Q) took 39 to 55 s each in the run of the table, because each point first
lets Q settle from the preamble on its load, and the RESTORE arcs wait for a
save and a reload as well. Its eleven constraint searches a corner ran 5 to
14 transients a grid point: about 10 for setup and hold, where the search
widens its bracket, and 5 to 7 where a pulse width meets the length of its
ramps. The five SAVE and RESTORE searches run each grid point for both
stored values, 30 points a corner, and their ten sessions took
422 worker-seconds in the run of the table. The sequential tests run twelve ngspice sessions on two workers, each
constraint's bisection and its 2 ps sweep.

In the sign-off run of commit dea6562 the retention bench took 6 min 40 s (ss) and 6 min 13 s
(tt), both corners at once on the two cores beside the other checks, and
the clock-load bench 74 s at each corner. The balloon fault runs the
retention row again on the patched copy, at both corners, which took
13 min 37 s of the faults check's 838 s. The logic and arcs checks ran
beside the benches and took 7 to 9 minutes each.

The retention bench's cost is its sixteen extracted flip-flops with
resistance. At ss a run takes 9,341 time points: 4,574 in the capped
windows, 680 in the staged cap after SLEEP rises, and about 4,000 at the
0.5 ms maximum through the rest of the 2 s sleep. The free step of commit
b62d6e3 took 8,717. With the machine loaded the same way (six other cores
busy with mismatch runs), ``taskset -c 6,7 signoff sim signoff/uvhold.toml
retention -j 2`` took 5 min 38 s (ss) and 5 min 31 s (tt) on the tree of
commit b62d6e3, and 5 min 24 s (ss) and 5 min 22 s (tt) on the tree of
commit c4e5e73, so the stage costs no wall time. In the CI run of commit
e38317b the bench took about 7 min 20 s a corner on the free step.

Outside CI, ``signoff sim signoff/uvhold.toml retention --corner
tt_025C_1v80 --samples 30`` on six cores (``taskset -c 2-7``) took
42 min 53 s on the tree of commit 454b3fa, while the CI run of commit
e38317b used the other two cores. On the staged bench of commit c4b3cc7,
the 30-sample run at ss_100C_1v60 with ``--seed 20261221 -j 3`` took
61 min 38 s on three cores (``taskset -c 0-2``), and the one at
tt_025C_1v80 with ``--seed 20261222 -j 3`` took 61 min 55 s on three others,
beside the CI run of commit f2c3162. ``make retention-schedule`` took 4 min 19 s on two
cores (``taskset -c 1,2``) on the tree of commit c4e5e73, 258 s of it in the
test script, whose two ngspice runs go at once.

The header adds about 90 s of characterisation on two workers, since each of
its four arc sessions runs every transient until SLEEP_ACK and VPWR have
settled (44 to 73 s a session), and its bench adds about a minute to the
sign-off run. ``tests/test_header_study.sh`` adds about 10 s to the project
tests (9.8 s with ``taskset -c 0,1`` on the tree of the change on commit
bc35e33, 8.8 s in the run of the table).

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
