Run-time budget
===============

The CI run must end within 45 minutes on 2 cores, with a hard limit of 60 minutes, and the main job
within 45 minutes on 8 cores from a cold cache, in 8 GB of memory. This page records the measured
times of both, the groups of runs inside them and the cost of the cell step per copy-state, from which
the runs with more cells are projected. Each figure names the run that made it.

Measured runs
-------------

Each run below started in a new ``git clone`` with an empty ``build/``, under ``/usr/bin/time``. The CI
runs were made as ``env -i PATH=$PATH HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` and ``make lib`` as
``taskset -c 2-7 make lib``.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - Steps
   * - ``.ci/run`` at commit 52c7c57, alone on the machine
     - 2
     - 3171 s
     - 34 s for the CI device step, 380 s for the mismatch step, 1046 s for the cell step, 311 s for the
       tests, 1072 s for sign-off's spec check and 262 s for its faults check
   * - ``.ci/run`` at commit 875bf65, alone on the machine
     - 2
     - 3379 s
     - 28 s for the CI device step, 364 s for the mismatch step, 1113 s for the cell step, 349 s for the
       tests, 1195 s for sign-off's spec check and 263 s for its faults check
   * - ``make lib`` at commit b492f4f
     - 6
     - 2644 s
     - 187 s for the device step, 107 s for the mismatch step, 938 s for the cell step and 1365 s for
       sign-off's spec check
   * - ``.ci/run`` at commit b492f4f, started 12 minutes after that ``make lib``
     - 2
     - 3167 s
     - 26 s for the CI device step, 299 s for the mismatch step, 1012 s for the cell step, 303 s for the
       tests, 860 s for sign-off's spec check and 610 s for its faults check
   * - ``make lib`` at commit 77f3542, whose ``lvf_*`` benches were solved by Sparse 1.3
     - 6
     - 3199 s
     - 172 s for the device step, 100 s for the mismatch step, 892 s for the cell step and 1996 s for
       sign-off's spec check
   * - ``.ci/run`` at commit 77f3542, started with that ``make lib``
     - 2
     - 4061 s
     - 22 s for the CI device step, 272 s for the mismatch step, 902 s for the cell step, 289 s for the
       tests, 1331 s for sign-off's spec check and 1203 s for its faults check

The step times are those that the steps, pytest and sign-off print. The remainder of each run went to
creating the virtual environment and installing the pinned packages, which the runs do not time apart.
The CI runs at commits 77f3542 and b492f4f shared the machine with the ``make lib`` of their commit on
the other six cores, the run at commit b492f4f for its first 32 minutes. Test runs of ngspice also
shared cores 0 and 1 with the CI run at commit 77f3542 for about ten minutes of its sign-off.

Every CI run ended over the 45 minutes, and the run at commit 77f3542 over the hard limit. The
sign-off of that run solved every ``lvf_*`` bench, each of 2000 copies of the cell, with ngspice's
default solver, Sparse 1.3. From commit b492f4f every bench asks for KLU, which gives the same copies.
The spec check of the CI configuration took 860 s instead of 1331 s, and that of the main
configuration 1365 s instead of 1996 s, with the same figures to the last digit. The faults check runs
the two samples of each fault's row one after the other, both faults at once. At commit b492f4f it ran
``lvf_sg13g2_nor3_1_A_B_0_C_0`` and ``lvf_sg13g2_nand2_1_A_B_1``, whose benches cost 5.3 and 3.2
minutes a sample in the spec check of that ``make lib``. From commit 875bf65 both faults name
``lvf_sg13g2_inv_1_A_light_1ns``, whose bench cost 1.6 minutes a sample there, and the faults check took
263 s.

The machine ran slower during the CI run at commit 875bf65 than during the earlier ones, although no
other run shared it. The same cell step on the same three states took 1984 s of ngspice time there
against 1791 s at commit b492f4f and 1576 s at commit 77f3542, and the same spec check 1195 s against
860 s at commit b492f4f. Scaled step by step to the speed of the run at commit b492f4f, the run at
commit 875bf65 comes to about 2740 s, still over the 45 minutes.

From commit 52c7c57 the CI run starts every index from those of the whole build of ``make
lib``, committed as ``benches/cell_indexes.json``, and no longer refines them from the kit's axes. A
trial of the CI cell step on the working tree in that form, on 6 workers while the CI run at commit
875bf65 held cores 0 and 1, met every index at its first check. It ran 203 sensitivity netlists of
19 574 copy-runs in one batch, against 263 netlists of 24 151 copy-runs in seven batches, and 1032
one-copy netlists of 6179 runs in one batch, against 1100 netlists of 6448 runs in nine. Its 22 probes
of 1626 copies cost more, because every point of the start indexes is probed. The Liberty indexes of
sg13g2_nor3_1 are those of its three states, 19 × 23 and 24 × 26, against 13 × 14 and 23 × 25 when
refined for the CI state alone. In the CI run at commit 52c7c57 the cell step took 1046 s and 1901 s of
ngspice time, against 1113 s and 1984 s at commit 875bf65, so that the start indexes saved about 6 %
of the step. That run ended after 3171 s, over the 45 minutes.

Groups of runs
--------------

.. list-table::
   :header-rows: 1

   * - Group
     - Decks
     - Cost
     - Run that made it
   * - device tables, full grid, with the reference device and the unseen points
     - 568
     - 598 s of ngspice time summed over the workers
     - ``make lib`` at commit b492f4f, ``reports/devices.md``
   * - mismatch step, one pairs deck of 1000 pairs and one signature deck for each of 16 NMOS and 13
       PMOS geometries
     - 58
     - 578 s of ngspice time summed over the workers
     - the same, ``reports/mismatch.md``
   * - cell step, whole, on the three cells
     - 3148
     - 4334 s of ngspice time summed over the workers
     - the same, ``reports/cells.md``
   * - sign-off's spec check of the main configuration, 8 items of the device and mismatch steps and 14
       ``lvf_*`` rows, two samples each
     - 38 runs
     - 1365 s on 6 cores
     - the same
   * - CI device step, 4 slices of each device, the reference device and 200 unseen points of each
       device
     - 30
     - 26 s of wall time on 2 cores
     - ``.ci/run`` at commit b492f4f
   * - mismatch step in CI, the same decks as in ``make lib``
     - 58
     - 299 s of wall time on 2 cores
     - the same
   * - cell step in CI, one state of each of the three cells
     - 1402
     - 1012 s of wall time and 1791 s of ngspice time on 2 cores
     - the same
   * - sign-off's spec check of the CI configuration, 8 items of the device and mismatch steps and 4
       ``lvf_*`` rows, two samples each
     - 18 runs
     - 860 s on 2 cores
     - the same
   * - sign-off's faults check, each of the two faults rebuilding the sigma tables from the stored
       sensitivities and running one ``lvf_*`` row
     - 4 runs
     - 610 s on 2 cores
     - the same

Cell step
---------

The cell step runs sensitivity netlists on the sensitivity index of each state and input edge, and
one-copy netlists on the Liberty index of each output edge. Their cost, and that of the method that
they replaced, is given in the reference manual of the cell step under Indexes. In ``make lib`` at
commit b492f4f the groups were these.

.. list-table::
   :header-rows: 1

   * - Group
     - Netlists
     - Copy-runs
     - ngspice time summed over the workers
   * - functions, one DC netlist for each cell
     - 3
     - not counted by the step
     - 1 s
   * - probes of the kit's index, one copy on each input edge for each point
     - 18
     - 1020
     - 55 s
   * - sensitivity netlists of 12 sensitivity indexes, in 7 batches
     - 534
     - 58 696
     - 2911 s
   * - one-copy netlists of 6 Liberty indexes, in 9 batches
     - 2554
     - 15 016
     - 1275 s
   * - second simulations
     - 39
     - not counted by the step
     - 91 s

The step took 938 s of wall time and 4334 s of ngspice time on 6 workers.

The whole step does not fit the CI budget on two cores beside the other steps and sign-off. CI
therefore characterises only the three states that the CI configuration's ``lvf_*`` rows judge, given
as ``--states`` by ``make check``. The two mismatch faults run no simulation of the cell step. Each
runs its row's two Monte Carlo samples again.

Cost per copy-state
~~~~~~~~~~~~~~~~~~~

A copy-state is one copy of a state's sensitivity netlist, so that a state of a cell of T transistors
counts 4T + 1 copy-states. The cost of the step grows with the copy-states, since every sensitivity
netlist holds that many copies and the Liberty indexes grow with the states.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - States
     - Copy-states
   * - sg13g2_inv_1
     - 2
     - 1
     - 9
   * - sg13g2_nand2_1
     - 4
     - 2
     - 34
   * - sg13g2_nor3_1
     - 6
     - 3
     - 75
   * - sg13g2_buf_8
     - 4
     - 1
     - 17
   * - sg13g2_mux2_2
     - 12
     - 6
     - 294
   * - sg13g2_xnor2_1
     - 10
     - 4
     - 164
   * - sg13g2_a221oi_1
     - 10
     - 21
     - 861

The CI list holds sg13g2_mux2_2, sg13g2_nor3_1, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2_1. The CI
run at commit b492f4f characterised 51 copy-states, one state of each of the three cells, in
1012 s on 2 cores, 19.8 s of two-core time per copy-state. ``make lib`` at the same commit
characterised 118 in 938 s on 6 cores, 47.7 core-seconds per copy-state.

.. list-table::
   :header-rows: 1

   * - Projected run
     - Copy-states
     - Cell step
     - Against its budget
   * - CI with one state of each cell of the CI list
     - 117
     - 2320 s on 2 cores, 1310 s more than now
     - over the hard limit, since the other steps of the CI run at commit b492f4f took 2155 s, and
       about 1750 s with the faults check of now
   * - ``make lib`` with all seven cells, on 8 cores
     - 1454
     - 7220 s, about 120 minutes, at the two-core rate, and 8670 s at the rate of ``make lib`` on 6
       cores
     - over the 45 minutes of the main job by the cell step alone

Both projections hold the rate of the three built cells. Note that the indexes of a larger cell may
need more refinements than those of the three built cells, which the projection does not count.

Allowances of the lvf rows
--------------------------

The 10 % bound of the ``lvf_*`` rows is shared between four allowances. Each is measured as below.

.. list-table::
   :header-rows: 1

   * - Allowance
     - Share of the bound
     - Measured
     - Run that made it
   * - sampling
     - 5 %
     - ±σ/√(2N) is 2.2 % of σ for one sample of 1000 copies and 1.6 % for the mean of two, printed by
       every ``lvf_*`` post script
     - every sign-off run
   * - interpolation
     - 3 %, or 0.15 ps where sigma is below 5 ps, split into 2 % or 0.1 ps for the sensitivities and
       1 % or 0.05 ps for the written tables
     - every centre of every index met its share, the worst at 0.99 of the sensitivity share and 0.98 of
       the Liberty share
     - ``reports/cells.md``, ``make lib`` at commit b492f4f
   * - finite differences
     - 1 %
     - one-sided against central differences, 0.28 % to 0.30 % at the middle point of each cell
     - the same
   * - linearity and the model
     - 1 %
     - the series gate source against ``alter`` of ``delvto``, 0.30 % to 0.34 %, and many copies
       against one copy at a 1 ps step, 0.02 %
     - the same
