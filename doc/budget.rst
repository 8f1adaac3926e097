CI budget
=========

CI must end within 60 minutes on a two-core machine. The table holds each
step's budget from the plan beside the time measured for it. When you add a
cell, a bench or a block step, run CI on two cores again and update the table
with the run that measured it.

Measured times come from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
on a fresh clone of commit 27840c0, on 21 December 2026, with nothing else
running on the machine. ``taskset`` limits the run to two cores of an
eight-core machine, so the characteriser and the tests ran two workers. The
run was green and took 71 min 19 s in all, 11 min 19 s over the hour. The
column beside it holds the two-core run of commit cc997a4, made earlier on
the same day (42 min 21 s in all).

The machine ran the same work far slower in this run. The kit's dfrtp_1,
which nothing in the project changes, took 281 worker-seconds in the kit
reference run against 158, and the retention flip-flop's four arc sessions
a corner, whose decks did not change, took 67 to 109 s each against 39 to
55 s. The RESTORE pulse sessions, where RESTORE now rises 10 ns after CLK
falls and which hold the one change to the characterisation between the two
runs, took 84 s (tt) and 86 s (ss).

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
     - Measured
     - Commit cc997a4
     - What the measured time covers
   * - Cells, GDS, LEF, extraction
     - 4 min
     - 9 s
     - 6 s
     - netlists, layouts, GDS and LEF of nine cells; extraction runs inside
       the characteriser's time
   * - Characterisation, two corners, combinational and sequential
     - 15 min
     - 29 min 36 s, over its budget, and 4 min 20 s for the kit reference
     - 15 min 36 s and 2 min 26 s
     - ``make lib``: extraction, 59 ngspice sessions (3,507
       worker-seconds on two workers), models and datasheets; the retention
       flip-flop's 40 sessions took 2,861 worker-seconds of it, about
       23 min 51 s of the wall time. ``make kit-reference``: the kit's inv_1,
       nand2_1 and dfrtp_1 (475 worker-seconds on two workers, 281 of them
       dfrtp_1's at tt) and their sign-off
   * - Block synthesis, place and route
     - 6 min
     - not measured
     - not measured
     - there is no block yet (build step 7)
   * - Project tests
     - 3 min
     - 7 min 19 s, over its budget
     - 4 min 25 s
     - template (18 s), study (0.4 s), header study (11 s), benches (65 s),
       study cross-checks (56 s), characteriser (84 s), sequential
       characteriser (127 s), retention limits (45 s), views (25 s) and
       pg_pin (7 s) tests
   * - Sign-off run, faults included, 2 s retention sleeps
     - 25 min
     - 29 min 47 s, over its budget
     - 19 min 45 s
     - ``signoff run signoff/uvhold.toml`` with three faults and the header,
       retention and clock-load benches at both corners; abutment, logic,
       arcs and spec took 480 s, 662 s, 902 s and 619 s side by side, and
       faults 884 s
   * - Margin
     - 7 min
     -
     -
     -

The characterisation, the project tests and the sign-off run all ran over
their shares, and the whole run ended 11 min 19 s past the hour
(``plan:ci:step_budgets`` in ``signoff/pending``). Expect several minutes
either way from one run to the next even on one machine: the two-core run
of commit dea6562, with another CI run on the other six cores, took
53 min 42 s, 20 min 38 s of it in the characterisation, and the two-core
runs of commits e38317b and 79656e3 took 39 min 6 s and 32 min 38 s before
the sequential characterisation.

The retention flip-flop's characterisation costs most in its arcs and
constraint searches. Its four 7 x 7 arc sessions a corner (CLK and RESTORE to
Q) took 67 to 109 s each in the run of the table, because each point first
lets Q settle from the preamble on its load, and the RESTORE arcs wait for a
save and a reload as well. Its eleven constraint searches a corner ran 5 to
14 transients a grid point: about 10 for setup and hold, where the search
widens its bracket, and 5 to 7 where a pulse width meets the length of its
ramps. The five SAVE and RESTORE searches run each grid point for both
stored values, 30 points a corner, and their ten sessions took
893 worker-seconds in the run of the table. The sequential tests run twelve ngspice sessions on two workers, each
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
bc35e33, 10.9 s in the run of the table).

``tests/test_poly7.py`` adds about 3 s to the project tests: 2.7 s and
2.4 s in two runs with ``taskset -c 0,1`` on the tree of commit f6fa0dc.
The two-core run of the table did not include it.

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
