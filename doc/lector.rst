LECTOR inverter
===============

``uvhold_sc__lector_inv_1`` is the library's always-on inverter. It runs on
VDDC and is a LECTOR gate (Dynamic Threshold Leakage Control Transistor
(DT-LECTOR), thesis chapter 4, section 4.3). Two leakage-control
transistors, LT1 and LT2, sit in series between the pull-up MP and the
pull-down MN, and the gate of each is driven from the source node of the
other, so one of them is always near cut-off while the output is static.

Devices
-------

MP and MN have the kit inv_1 sizes, the same as in the plain reference
inverter ``uvhold_sc__inv_1``, so the plain cell is a fair comparison. LT1's
width and LT2's length are the values chosen below.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - MP
     - sky130_fd_pr__pfet_01v8_hvt
     - 1.0
     - 0.15
     - a
     - A
     - VDDC
     - VPB
   * - LT1
     - sky130_fd_pr__pfet_01v8_hvt
     - 1.5
     - 0.15
     - Y
     - b
     - a
     - VPB
   * - LT2
     - sky130_fd_pr__nfet_01v8
     - 0.65
     - 1.0
     - Y
     - a
     - b
     - VNB
   * - MN
     - sky130_fd_pr__nfet_01v8
     - 0.65
     - 0.15
     - b
     - A
     - VGND
     - VNB

In the benches VPB is tied to VDDC and VNB to VGND, as the block connects
them.

Normal operation
----------------

When A rises, MN pulls node b to ground and Y falls through LT2 and MN. The
fall takes two to three times as long as the plain inverter's with LT2 at
0.15 um and slows further as LT2 gets longer.

When A falls, MP lifts node a to VDDC, LT2 turns on and node b follows Y up
through LT2. Node b only gets to about VDD - Vtn(LT2), which leaves the hvt
LT1 near its threshold, so the last part of the rising swing runs on
subthreshold current. Y passes 50% within 8 ns at every point of the sweep,
but at 20 fF it needs from a few hundred nanoseconds to tens of microseconds
to pass 90%. You therefore take the cell's logic step and max_transition from
the tt 90% settling time at the largest load, 20 fF, and never let a LECTOR
output drive a clock or control pin.

Sizing sweep
------------

The sweep runs the cell on its own at two corners, tt at 1.80 V and 25 C and
ss at 1.60 V and 100 C, over LT1 W of 0.42, 0.65, 1.0, 1.5 and 2.0 um and
LT2 L of 0.15, 0.25, 0.5, 0.75 and 1.0 um, with loads of 5 fF and 20 fF. The
plain inverter is measured in the same session for comparison. Every deck
sets gmin to 1e-18 S, one thread and a 10 ps maximum time step, and the
corners of the input's PULSE are breakpoints.

A starts high at its DC operating point, falls at 1 ns as a straight 0.1 ns
ramp and rises again 10 ns before the end of the transient. The length of
the transient is guessed from the previous point and doubled, up to five
times, until Y is above 90% of VDD when A rises. A point that never gets
there is reported as failed, and any failed measure makes the run exit
with an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Rise
     - 50% delay from A falling to Y rising
   * - Fall
     - 50% delay from A rising to Y falling, at the end of the transient
   * - 90%
     - Time from A's 50% crossing until Y stays above 90% of VDD
   * - Leakage A=0, A=1
     - Current from VDDC at the DC operating point with A low and with A high
   * - Leakage mean
     - Mean of the two leakage figures

Results
-------

The tables hold every point of the sweep, with the plain inverter in the last
row. Y's 90% settling time is given in microseconds, so the plain inverter's
reads 0.000129 us for 0.129 ns.

tt, 1.80 V, 25 C

=====  =====  =======  =======  ========  =======  =======  =======  =====  ======  ======
LT1 W  LT2 L  5 fF                        20 fF                      Leakage, pA
-----  -----  --------------------------  -------------------------  ---------------------
um     um     Rise ns  Fall ns  90% us    Rise ns  Fall ns  90% us   A=0    A=1     Mean
=====  =====  =======  =======  ========  =======  =======  =======  =====  ======  ======
0.42   0.15   0.89     0.066    3.27      2.937    0.208    87.4     0.116  0.0875  0.102
0.42   0.25   0.93     0.083    2.21      2.979    0.245    50.1     0.113  0.0875  0.1
0.42   0.5    0.997    0.126    1.67      3.054    0.377    42       0.113  0.0875  0.1
0.42   0.75   1.047    0.166    1.42      3.115    0.5      33       0.112  0.0875  0.0999
0.42   1.0    1.075    0.205    1.14      3.156    0.621    25       0.112  0.0875  0.0998
0.65   0.15   0.586    0.072    0.757     1.909    0.22     16.1     0.116  0.104   0.11
0.65   0.25   0.605    0.085    0.555     1.93     0.262    9.93     0.113  0.104   0.108
0.65   0.5    0.626    0.127    0.403     1.953    0.403    7.74     0.113  0.104   0.108
0.65   0.75   0.634    0.164    0.351     1.965    0.533    6.4      0.112  0.104   0.108
0.65   1.0    0.626    0.203    0.285     1.959    0.662    4.98     0.112  0.104   0.108
1.0    0.15   0.477    0.074    0.832     1.534    0.228    25.9     0.116  0.0952  0.105
1.0    0.25   0.488    0.089    0.566     1.545    0.271    14.1     0.113  0.0953  0.104
1.0    0.5    0.487    0.131    0.387     1.545    0.417    10.4     0.113  0.0953  0.104
1.0    0.75   0.473    0.169    0.335     1.532    0.553    8.36     0.112  0.0953  0.104
1.0    1.0    0.449    0.209    0.266     1.501    0.686    6.23     0.112  0.0953  0.104
1.5    0.15   0.391    0.078    0.469     1.237    0.24     13.9     0.116  0.0927  0.104
1.5    0.25   0.395    0.095    0.326     1.241    0.283    7.77     0.113  0.0927  0.103
1.5    0.5    0.374    0.141    0.217     1.221    0.437    5.51     0.113  0.0927  0.103
1.5    0.75   0.344    0.181    0.19      1.188    0.578    4.59     0.112  0.0927  0.103
1.5    1.0    0.324    0.226    0.149     1.136    0.718    3.46     0.112  0.0927  0.102
2.0    0.15   0.343    0.083    0.273     1.071    0.241    7.27     0.116  0.0915  0.104
2.0    0.25   0.343    0.101    0.196     1.071    0.291    4.26     0.113  0.0915  0.102
2.0    0.5    0.31     0.151    0.127     1.039    0.452    2.96     0.113  0.0915  0.102
2.0    0.75   0.28     0.195    0.111     0.994    0.597    2.53     0.112  0.0915  0.102
2.0    1.0    0.276    0.245    0.0818    0.93     0.741    1.94     0.112  0.0915  0.102
plain  inv_1  0.074    0.044    0.000129  0.186    0.093    0.00038  0.123  1.51    0.818
=====  =====  =======  =======  ========  =======  =======  =======  =====  ======  ======

ss, 1.60 V, 100 C

=====  =====  =======  =======  ========  =======  =======  ========  ====  =====  ====
LT1 W  LT2 L  5 fF                        20 fF                       Leakage, pA
-----  -----  --------------------------  --------------------------  -----------------
um     um     Rise ns  Fall ns  90% us    Rise ns  Fall ns  90% us    A=0   A=1    Mean
=====  =====  =======  =======  ========  =======  =======  ========  ====  =====  ====
0.42   0.15   2.154    0.104    5.53      7.201    0.377    59.5      2.16  0.392  1.28
0.42   0.25   2.282    0.128    10.3      7.331    0.405    80.2      2.17  0.392  1.28
0.42   0.5    2.481    0.211    8.06      7.541    0.641    76        2.15  0.392  1.27
0.42   0.75   2.668    0.275    6.4       7.748    0.827    70.1      2.14  0.392  1.27
0.42   1.0    2.808    0.339    4.59      7.912    1.019    62.9      2.14  0.392  1.26
0.65   0.15   0.949    0.121    0.19      3.196    0.424    3.61      2.16  0.413  1.29
0.65   0.25   0.994    0.132    0.296     3.242    0.444    6.32      2.17  0.413  1.29
0.65   0.5    1.014    0.213    0.195     3.264    0.728    4.79      2.15  0.413  1.28
0.65   0.75   1.027    0.274    0.161     3.279    0.936    3.82      2.14  0.413  1.28
0.65   1.0    1.014    0.338    0.123     3.26     1.153    2.78      2.14  0.413  1.27
1.0    0.15   0.716    0.129    0.0933    2.407    0.447    1.76      2.16  0.413  1.29
1.0    0.25   0.746    0.141    0.143     2.44     0.469    3.18      2.17  0.413  1.29
1.0    0.5    0.726    0.227    0.0913    2.417    0.776    2.24      2.15  0.413  1.28
1.0    0.75   0.703    0.292    0.0762    2.389    0.996    1.78      2.14  0.413  1.28
1.0    1.0    0.67     0.362    0.0578    2.327    1.228    1.28      2.14  0.413  1.27
1.5    0.15   0.547    0.141    0.0451    1.841    0.472    0.845     2.16  0.413  1.29
1.5    0.25   0.566    0.155    0.0689    1.865    0.494    1.55      2.17  0.413  1.29
1.5    0.5    0.516    0.25     0.0415    1.808    0.824    1.02      2.15  0.413  1.28
1.5    0.75   0.48     0.323    0.0341    1.748    1.056    0.823     2.14  0.413  1.28
1.5    1.0    0.468    0.401    0.0243    1.655    1.303    0.59      2.14  0.413  1.27
2.0    0.15   0.455    0.152    0.0243    1.531    0.496    0.43      2.16  0.414  1.29
2.0    0.25   0.469    0.168    0.0365    1.551    0.515    0.771     2.17  0.414  1.29
2.0    0.5    0.41     0.272    0.0208    1.475    0.864    0.489     2.15  0.414  1.28
2.0    0.75   0.385    0.352    0.0162    1.4      1.105    0.401     2.14  0.414  1.28
2.0    1.0    0.395    0.438    0.011     1.295    1.368    0.289     2.14  0.414  1.27
plain  inv_1  0.095    0.058    0.000169  0.25     0.132    0.000513  2.83  0.69   1.76
=====  =====  =======  =======  ========  =======  =======  ========  ====  =====  ====

Leakage hardly depends on the LT sizes. The mean ranges from 0.0998 to
0.110 pA at tt and from 1.26 to 1.29 pA at ss. The LECTOR cell saves most
with A high, where it leaks 0.0875 to 0.104 pA at tt against 1.51 pA for the
plain inverter. With A low the two are close, 0.112 to 0.116 pA against
0.123 pA.

The 90% settling time falls steeply with LT1's width and, less evenly, with
LT2's length. At ss the tail is shorter than at tt for every width above
0.42 um, because subthreshold current grows with temperature. The trends are
not all monotonic, and at ss an LT2 of 0.25 um settles more slowly than one
of 0.15 um at every width. A longer LT2 slows the fall. At 20 fF and
LT1 W = 2.0 um the fall delay grows from 0.241 ns at L = 0.15 um to 0.741 ns
at L = 1.0 um at tt, and from 0.496 to 1.368 ns at ss.

Choice
------

Leakage does not decide between the pairs. Every pair's mean leakage is within
10% of the smallest mean leakage of the sweep (0.0998 pA at tt and 1.26 pA at
ss), the closest being LT1 W = 0.65 um with LT2 L = 0.15 um at 1.099 times the
smallest at tt. The choice therefore weighs the 90% settling time at 20 fF at
tt against area. It takes the fastest pair whose LT1 fits in one finger. The
cell's p-diffusion starts at y = 2.22 um, the n-well edge plus its 0.18 um
enclosure, and must end by y = 3.75 um to keep its contact's li1 clear of the
VPWR rail, so one finger holds at most 1.53 um, which in the sweep's grid is
LT1 W = 1.5 um.

The choice is LT1 W = 1.5 um and LT2 L = 1.0 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - 90% at 20 fF
     - 90% at 5 fF
     - Rise at 20 fF
     - Fall at 20 fF
     - Mean leakage
     - Plain inverter's mean leakage
   * - tt
     - 3.46 us
     - 0.149 us
     - 1.136 ns
     - 0.718 ns
     - 0.102 pA
     - 0.818 pA
   * - ss
     - 0.59 us
     - 0.0243 us
     - 1.655 ns
     - 1.303 ns
     - 1.27 pA
     - 1.76 pA

The fastest pair of the sweep, LT1 W = 2.0 um with LT2 L = 1.0 um, settles in
1.94 us at tt, but its LT1 needs two fingers, which add a gate, a contact
column and a second node-a contact to be joined to the first. Both times are
far inside the 30.5 us period of lfo_clk, so the single finger was kept. The
pair is at the edge of the sweep in LT2 L, so a longer LT2 would settle faster
still. The sweep does not cover it.

The drawn cell is 6 sites wide, 2.76 x 4.08 um (11.26 um2), against 3 sites
(5.63 um2) for the plain ``uvhold_sc__inv_1``. LT2's 1.0 um gate adds about
two sites. These areas are the ``area_um2`` figures of
``signoff run signoff/uvhold.toml``.

Cross-check
-----------

At the chosen pair, at tt with 20 fF, each leakage figure and the 90%
settling time were measured a second way.

.. list-table::
   :header-rows: 1

   * - Figure
     - First method
     - Second method
     - Difference
   * - Leakage, A low
     - 0.11206 pA at the operating point
     - 0.11206 pA at the start of a DC sweep of A from 0 to 1.8 V in 10 mV steps
     - 0.000%
   * - Leakage, A high
     - 0.092669 pA at the operating point
     - 0.092674 pA, the mean VDDC current from 190 to 200 ms after A rises, in a
       transient that starts from the other state
     - 0.005%
   * - 90% settling
     - 3.459 us from ngspice's ``meas``
     - 3.459 us read from the written waveform by ``waveform_t90.py``
     - 0.000%

The DC sweep uses the same solver as the operating point, so it shows only
that the figure does not depend on the path taken to it. The settled transient
is the independent check. It needs its step capped at 100 us, because with a
1 ms cap the output drifted to 10 mV within a second and with a 10 ms cap to
0.4 V, where the operating point and the finer run both give a few microvolts.
Do not read the cell's leakage from a transient that has not settled. 5 to
6 us after A rises, VDDC still supplies 2.16 pA, 23 times the operating-point
figure, because the internal nodes are still moving.

Running the sweep
-----------------

You run the sweep and the cross-check from the project root.

.. code-block:: sh

   tclsh study/lector_sizing/run.tcl
   tclsh study/lector_sizing/crosscheck.tcl 1.5 1.0 20f 6e-6
   mkdir -p build/study/lector_sizing/settle
   cd build/study/lector_sizing/settle && ngspice -b ../../../../study/lector_sizing/leakage_settle.sp

The figures on this page come from these commands, run on Sat Dec 19 2026.
The sweep that made the tables started at 22:08:59 UTC and took about
35 minutes with one ngspice session per corner, both corners at once. After
the one-finger limit was added to the runner's choice, the sweep was run again
from 22:53:55 to 23:27:17 UTC. It printed the same 52 rows, to the digit, and
chose LT1 W = 1.5 um with LT2 L = 1.0 um. The cross-check at the chosen pair
started at 22:51:27 UTC, and the settled-leakage deck ran at 22:53 UTC. The
deck exits with status 1 when its two figures differ by more than 3%. ``make study-check``, which
``make test`` runs, repeats the cross-check and the settled-leakage deck on the
cell's exported netlist, taking LT1's width and LT2's length from it. Both need ``PDK_ROOT`` set and ``ngspice`` on the
path, and the cross-check runs ``waveform_t90.py`` with ``$PYTHON_EXE``, or
``python3`` when that is not set.

The runner prints each point as it finishes, then both tables, then the
choice, and writes the decks, logs and ``results.tsv`` to
``build/study/lector_sizing/``. You can name corners, as in
``tclsh study/lector_sizing/run.tcl tt``, but the choice needs both. The
cross-check writes to ``build/study/lector_sizing/crosscheck/`` and exits
with an error when a pair differs by more than 3%.
