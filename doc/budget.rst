Run-time budget
===============

The CI run must end within 45 minutes on the machine where CI runs, 8 cores now, with a hard limit of
60 minutes. On 2 cores, the smallest machine of its kind, its time is measured under
``taskset -c 0,1`` at every change of its content and recorded here. A run past 60 minutes there
stands in ``signoff/pending`` as ``missed:budget:ci_two_cores`` with its time, and a run past 100
minutes blocks the change. The main job must end within 45 minutes on 8 cores from a cold cache, and
both in 8 GB of memory. With all seven cells the time of the main job is restated under The two last
cells, since no cut of the method brings it within 45 minutes. This page records the measured times of
both, the groups of runs inside them and the cost of the cell step per copy-state, from which the runs
with more cells are projected. Each figure names the run that made it.

Measured runs
-------------

The CI runs below each started in a new ``git clone`` with an empty ``build/``, under
``/usr/bin/time``, as ``env -i PATH=$PATH HOME=$(mktemp -d) taskset -c 0,1 .ci/run``. ``make lib``
ran as ``taskset -c 2-7 make lib``, in a new clone where the table says so.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - Steps
   * - ``.ci/run`` at commit cb9c7f3, while ``make lib`` ran on the other six cores
     - 2
     - 1432 s
     - 14 s for the CI device step, 159 s for the mismatch step, 452 s for the cell step with its power
       part, 139 s for the tests, 535 s for sign-off's spec check of 16 rows and 103 s for its faults check
   * - ``.ci/run`` at commit a062363, while ``make lib`` ran on the other six cores
     - 2
     - 1393 s
     - 11 s for the CI device step, 145 s for the mismatch step, 462 s for the cell step with its power
       part, 135 s for the tests, 516 s for sign-off's spec check of 16 rows and 96 s for its faults check
   * - ``.ci/run`` at commit b6e70f5, alone on the machine
     - 2
     - 1893 s
     - 15 s for the CI device step, 235 s for the mismatch step, 518 s for the cell step, 209 s for the
       tests, 754 s for sign-off's spec check of 13 rows and 127 s for its faults check
   * - ``.ci/run`` at commit b6e70f5 without ``taskset`` and with ``HOME`` alone set empty, in a clone
       outside the project's folder, where sign-off found no lock to compare
     - 8
     - 856 s
     - 11 s for the CI device step, 68 s for the mismatch step, 177 s for the cell step, 203 s for the
       tests, 272 s for sign-off's spec check of 13 rows and 78 s for its faults check
   * - ``make lib`` at commit a062363 under ``taskset -c 2-7``, in the clone of the run below, whose
       cache held every run of its three steps, the power part's from the cell step of commit abbe139;
       two runs of ``.ci/run`` held the other two cores for 47 of its minutes
     - 6
     - 5020 s
     - 42 s for the device step, 9 s for the mismatch step, 749 s for the cell step read from the cache,
       10 s for the tests of the whole build and 4203 s for sign-off's spec check of 78 rows
   * - ``make lib`` at commit 6dbdbd5 in a new clone from a cold cache, on all 8 cores, alone on the
       machine until ``.ci/run`` at commit 72e0462 started on two of them 27 minutes into its spec check
     - 8
     - 10 596 s
     - 102 s for the device step, 54 s for the mismatch step, 5858 s for the cell step, 9 s for the tests
       of the whole build and 4541 s for sign-off's spec check of 57 rows
   * - ``.ci/run`` at commit 72e0462, beside the spec check of that ``make lib``
     - 2
     - 2614 s
     - 23 s for the CI device step, 317 s for the mismatch step, 694 s for the cell step, 241 s for the
       tests, 1147 s for sign-off's spec check of 13 rows and 143 s for its faults check
   * - ``.ci/run`` at commit 16271f9, beside ``make lib`` at the same commit on the other six cores
     - 2
     - 3054 s
     - 28 s for the CI device step, 315 s for the mismatch step, 872 s for the cell step, 362 s for the
       tests, 1227 s for sign-off's spec check of 13 rows and 190 s for its faults check
   * - the device step and the mismatch step of ``make lib`` from a cold cache at commit 43d6ac7, whose
       working tree then differed only in ``jetty_sigma/cells.py``, which neither step reads
     - 8
     - 242 s and 133 s
     - 964 s and 928 s of ngspice time
   * - the cell step of all seven cells from a cold cache at commit a8f4993, in four runs on one cache:
       sg13g2_inv_1 and sg13g2_nand2_1 alone, a first run of all seven that stopped after 588 s when a
       second process shared its run folders, the whole run, and sg13g2_xnor2_1 alone with the limit of
       48 points at commit a5f2cac
     - 8
     - 9878 s, of which 333 s, 588 s, 8393 s and 564 s
     - in the whole run, 5531 s of wall time and 43 369 s of ngspice time for sensitivity netlists, 1684 s
       and 11 712 s for one-copy netlists, 96 s and 667 s for second simulations, and about 1070 s of
       reading waveforms between batches; 55 751 s of ngspice time in the whole run, 1639 s in the first
       and 2304 s in the last
   * - ``.ci/run`` at commit f8cfd67, alone on the machine
     - 2
     - 3490 s
     - 36 s for the CI device step, 374 s for the mismatch step, 1069 s for the cell step, 329 s for the
       tests, 1371 s for sign-off's spec check of 13 rows and 240 s for its faults check
   * - ``.ci/run`` at commit 8647f72, with state A of sg13g2_buf_8 added, beside ``make lib`` at
       commit 41c220d on the other six cores for its first 41 minutes
     - 2
     - 3206 s
     - 31 s for the CI device step, 360 s for the mismatch step, 1117 s for the cell step, 307 s for the
       tests, 1126 s for sign-off's spec check of 13 rows and 204 s for its faults check
   * - ``make lib`` at commit 41c220d in the working tree, with ``doc/cells.rst`` edited, every cell
       run taken from the cache of the cell step below and of ``make lib`` at commit b492f4f
     - 6
     - 4573 s
     - 133 s for the device step, 20 s for the mismatch step, 351 s for the cell step and 4059 s for
       sign-off's spec check of 32 rows
   * - the cell step of sg13g2_buf_8 and sg13g2_mux2_2 alone, every state, from a cold cache, in the
       working tree of commit 96fb995, whose cell step is that of commit 41c220d
     - 6
     - 4259 s
     - 22 527 s of ngspice time, of which 19 646 s for sensitivity netlists and 2274 s for one-copy
       netlists
   * - ``.ci/run`` at commit 96fb995, beside that cell step on the other six cores
     - 2
     - 2962 s
     - 40 s for the CI device step, 428 s for the mismatch step, 961 s for the cell step, 298 s for the
       tests, 962 s for sign-off's spec check and 200 s for its faults check
   * - the project's CI of commit 96fb995, as the issue tracker reports it
     - not known
     - 1482 s
     - not kept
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
   * - ``make lib`` at commit b492f4f, in a new clone
     - 6
     - 2644 s
     - 187 s for the device step, 107 s for the mismatch step, 938 s for the cell step and 1365 s for
       sign-off's spec check
   * - ``.ci/run`` at commit b492f4f, started 12 minutes after that ``make lib``
     - 2
     - 3167 s
     - 26 s for the CI device step, 299 s for the mismatch step, 1012 s for the cell step, 303 s for the
       tests, 860 s for sign-off's spec check and 610 s for its faults check
   * - ``make lib`` at commit 77f3542, in a new clone, whose ``lvf_*`` benches were solved by Sparse 1.3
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
A CI run that shares the machine with other simulation runs slows down, although it keeps its two
cores, and the speed of the machine itself varies between runs. The same spec check of the CI
configuration took 860 s at commit b492f4f, 962 s at commit 96fb995 and 1195 s at commit 875bf65, and
the same CI cell step 1012 s, 961 s and 1113 s. The spec check with the row of sg13g2_buf_8 took 1126 s
at commit 8647f72 and 1371 s at commit f8cfd67, alone on the machine. The figures of
the project's CI at commit 96fb995 name only its whole time, half that of the same commit here, and not
the number of its cores.

The CI runs here up to commit 16271f9 ended over the 45 minutes, the run at commit 77f3542 over the hard
limit of 60, and the run at commit f8cfd67 within 2 minutes of it. The run at commit 72e0462 ended within
the 45 minutes, in 2614 s, although it shared the machine with the spec check of ``make lib``, and the
run at commit b6e70f5, alone on the machine, in 1893 s. Its cell
step took 694 s against 872 s at commit 16271f9, whose step code is the same, so that the difference lies
in the machine, as the device step of ``make lib`` on the same day also shows. From
commit b492f4f every ``lvf_*`` bench asks for KLU, which gives the copies of Sparse 1.3 to the last
digit, and the spec check of the CI configuration took 860 s instead of 1331 s. From commit 875bf65 both
mismatch faults name ``lvf_sg13g2_inv_1_A_light_1ns``, whose bench is the cheapest of those far above the
0.5 ps floor. From commit 52c7c57 the CI run starts every index from those of the whole build of
``make lib``, committed as ``benches/cell_indexes.json``, so that a met index costs one check. That
saved about 6 % of the CI cell step.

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
     - ``make lib`` at commit b492f4f
   * - mismatch step, one pairs deck of 1000 pairs and one signature deck for each of 16 NMOS and 13
       PMOS geometries
     - 58
     - 578 s of ngspice time summed over the workers
     - the same
   * - cell step, whole, on the three cells
     - 3148
     - 4334 s of ngspice time summed over the workers
     - the same
   * - sign-off's spec check of the main configuration, 8 items of the device and mismatch steps and 14
       ``lvf_*`` rows, two samples each
     - 38 runs
     - 1365 s on 6 cores
     - the same
   * - cell step of sg13g2_buf_8 and sg13g2_mux2_2, every state, from a cold cache
     - 2230
     - 22 527 s of ngspice time summed over the workers, 4259 s of wall time on 6 workers
     - the cell step alone at the working tree of commit 96fb995
   * - sign-off's spec check of the main configuration, 8 items of the device and mismatch steps and 24
       ``lvf_*`` rows, two samples each
     - 58 runs
     - 4059 s on 6 cores, of which the six rows of sg13g2_mux2_2 took 632 to 1251 s a sample
     - ``make lib`` at commit 41c220d
   * - device tables, full grid, from a cold cache
     - 570
     - 102 s of wall time and 418 s of ngspice time on 8 workers
     - ``make lib`` at commit 6dbdbd5, ``reports/devices.md``
   * - mismatch step, from a cold cache
     - 58
     - 54 s of wall time and 359 s of ngspice time on 8 workers
     - the same, ``reports/mismatch.md``
   * - cell step of all seven cells, every state, from a cold cache
     - 23 769
     - 5858 s of wall time and 39 605 s of ngspice time on 8 workers
     - the same, ``reports/cells.md``
   * - sign-off's spec check of the main configuration, 8 items of the device and mismatch steps and 49
       ``lvf_*`` rows, two samples each
     - 108 runs
     - 4541 s on 8 cores, 33 560 s summed over the samples, of which the rows of sg13g2_a221oi_1 took 370
       to 519 s a sample and ``lvf_sg13g2_mux2_2_S_A0_1_A1_0`` 935 s and 963 s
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
therefore characterises only the states that the CI configuration's ``lvf_*`` rows judge, given as
``--states`` by ``make check``, one of each cell that the CI run builds. The two mismatch faults run no simulation of the cell step. Each
runs its row's two Monte Carlo samples again.

Cost per copy-state
~~~~~~~~~~~~~~~~~~~

A copy-state is one copy of a state's sensitivity netlist, so that a state of a cell of T transistors
counts 4T + 1 copy-states. From commit a8f4993 the copies of the transistors that the side inputs hold
off are left out, and a state counts the mean of the copies that its two input edges keep. The cost of
the step grows with the copy-states, since every sensitivity netlist holds that many copies and the
Liberty indexes grow with the states.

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

The CI list holds sg13g2_mux2_2, sg13g2_nor3_1, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2_1. The rate
per copy-state differs between cells, because a copy of a larger cell costs more to simulate and a
two-stage cell at a large load needs a longer window.

.. list-table::
   :header-rows: 1

   * - Run
     - Copy-states
     - Cell step
     - Rate
   * - ``make lib`` at commit b492f4f, the three first cells
     - 118
     - 938 s on 6 cores, 4334 s of ngspice time
     - 36.7 s of ngspice time a copy-state
   * - the cell step of sg13g2_buf_8 and sg13g2_mux2_2 alone, at the working tree of commit 96fb995
     - 311
     - 4259 s on 6 cores, 22 527 s of ngspice time
     - 72.4 s of ngspice time a copy-state
   * - ``make lib`` at commit 6dbdbd5, all seven cells with both cuts, from a cold cache
     - 930
     - 5858 s on 8 cores, 39 605 s of ngspice time
     - 42.6 s of ngspice time a copy-state
   * - ``.ci/run`` at commit 96fb995, one state of each of the three first cells
     - 51
     - 961 s on 2 cores
     - 18.8 s of two-core time a copy-state
   * - ``.ci/run`` at commit 8647f72, with state A of sg13g2_buf_8 added
     - 68
     - 1117 s on 2 cores
     - 16.4 s of two-core time a copy-state

The CI run with both cells is projected from these rates. One state of sg13g2_mux2_2 holds 49
copy-states. Its share of the cell step of the two cells, by the copies that its sensitivity netlists
run, is about 3500 s of ngspice time on the indexes of ``make lib``, from which the CI run starts, or
about 1900 s of wall time on two cores. Its ``lvf_*`` row, ``lvf_sg13g2_mux2_2_S_A0_1_A1_0``, took
1237 s and 1251 s for its two samples in the spec check of ``make lib`` at commit 41c220d, where the
samples of the other rows of sg13g2_mux2_2 took 632 s to 984 s. State A of sg13g2_buf_8 holds 17
copy-states. It added about 150 s to the CI cell step, and its row took 215 s a sample in that spec
check.

.. list-table::
   :header-rows: 1

   * - Projected run
     - Copy-states
     - Whole run
     - Against its budget
   * - CI with one state of each cell of the CI list, from the CI run at commit 8647f72
     - 117
     - about 6350 s, the state and the row of sg13g2_mux2_2 added to 3206 s
     - over the hard limit of 60 minutes on this machine, and over the 45 minutes at half the time, as
       the project's CI ran commit 96fb995
   * - ``make lib`` with all seven cells, on 8 cores
     - 1454
     - the 1025 copy-states of sg13g2_xnor2_1 and sg13g2_a221oi_1 at the rate of sg13g2_buf_8 and
       sg13g2_mux2_2 give 74 200 s of ngspice time, and the whole cell step about 101 000 s, at least
       3.5 hours on 8 cores
     - over the 45 minutes of the main job by the cell step alone

sg13g2_buf_8 therefore joins the CI run from commit 41c220d, and sg13g2_mux2_2 stands in
``signoff/pending`` as ``unbuilt:ci:sg13g2_mux2_2`` until the cost of the runs is cut. ``make lib``
builds and signs off both cells.

The full run gives the measured ground for the first cut. In every state of sg13g2_mux2_2, 4 to 6 of
the 12 transistors stay below 0.1 % of the variance of every quantity at every point of the sensitivity
index, computed from the derivatives that ``make lib`` at commit 41c220d stored. In each state the side
inputs hold them, or the branch that they drive, off the path of the edge. Left out, their copies would
take the state of the swap-arc row from 49 copies to 33, about 600 s less on two cores. That cut alone
does not bring the CI run within its 45 minutes on this machine.

.. list-table::
   :header-rows: 1

   * - State of sg13g2_mux2_2
     - Transistors below 0.1 % of every variance
   * - A0.A1=0.S=0
     - XP0, XN0, XN3, XN4
   * - A0.A1=1.S=0
     - XP0, XP3, XP4, XN0
   * - A1.A0=0.S=1
     - XP0, XN0, XN1, XN2
   * - A1.A0=1.S=1
     - XP0, XP1, XP2, XN0
   * - S.A0=0.A1=1
     - XP0, XP3, XP4, XN0, XN1, XN2
   * - S.A0=1.A1=0
     - XP1, XP2, XN3, XN4

The two last cells
~~~~~~~~~~~~~~~~~~

sg13g2_xnor2_1 and sg13g2_a221oi_1 were projected before they were built, from the rates of the table
above. The 1025 copy-states of the two cells at 72.4 s of ngspice time each, the rate of sg13g2_buf_8 and
sg13g2_mux2_2, come to 74 200 s. With the 429 copy-states of the five built cells the cell step of
``make lib`` comes to about 101 000 s of ngspice time, 3.5 hours on 8 cores. The spec check of
``make lib`` at commit 41c220d took 4059 s on 6 cores for 24 ``lvf_*`` rows, and the 25 rows of the two
cells come on top of it. ``make lib`` was therefore projected at about five hours on 8 cores, over its
45 minutes by the cell step alone, and the cost of the method was cut before the cells were built.

Two cuts were made from commit a8f4993. Neither changes what the step reads off a run.

.. list-table::
   :header-rows: 1

   * - Cut
     - Held against the method without it
     - Gain
   * - copies left out for the transistors that the side inputs hold off, where the whole netlist at
       the middle and the four corners of the kit's index gives each a share below 0.1 % of the
       variance of the edge's delay and transition
     - in every state at 1.263 ns and the second load of the kit's index, a point that the screen does
       not run, by the second simulation of the kept transistors against the whole netlist, within 1 %
       of the sigma, and at most 0.014 % apart in ``make lib`` at commit 16271f9; and by
       ``test_cut_netlist_against_the_whole_netlist`` on sg13g2_nor3_1 A.B=0.C=0
     - the library's sensitivity netlists hold 930 copy-states instead of 1454, sg13g2_a221oi_1 511
       instead of 861, sg13g2_xnor2_1 120 instead of 164 and sg13g2_mux2_2 182 instead of 294
   * - windows that end 1.25 delays and slews after the input's 50 % point instead of 2
     - ``test_window_against_the_longer_window`` on sg13g2_nor3_1 A.B=0.C=0 at its slowest and lightest
       and its fastest and heaviest point, nominal values within 1e-6 and sigma within 0.1 %
     - 74.7 s against 85.2 s of ngspice time for the whole netlists of sg13g2_a221oi_1
       A1.A2=1.B1=0.B2=0.C1=0 at the five screen points, one run a netlist, 12 % less

The copy-states of each state and input edge come from the screen of the cell step, which
``reports/cells.md`` lists. The window figures come from one run of the code below on one core, in a
build folder of its own with the cache off.

.. code-block:: python

   from pathlib import Path

   from jetty_sigma import cells, logic, spice

   build = Path("/tmp/window_build")
   cell = cells.prepare("sg13g2_a221oi_1", build)
   cell.function = logic.read_function(spice.Runner(build, 1).run(
       [logic.function_deck(cell.name, cell.ports, cell.netlist)])[0], cell.ports)
   cell.kit_loads = cells.load_index(cell.name)
   state = cell.state("A1.A2=1.B1=0.B2=0.C1=0")
   runner = spice.Runner(build, workers=1, cache=False)
   points = cells.screen_points(cell)
   probe = runner.run([cells.probe_deck(cell, state, points)])[0]
   for settle in (cells.SETTLE, 2):
       decks = [cells.sensitivity_deck(cell, state, *point, cells.timing(
                    state, point[0], cells.read_probe(probe.values, state, number, "probe"),
                    edges=(edge,), settle=settle), (edge,), label=f"_{settle:g}")
                for number, point in enumerate(points) for edge in cells.INPUT_EDGES]
       print(settle, sum(result.seconds for result in runner.run(decks)))

With both cuts the projection falls to about 57 000 s of ngspice time for the cell step, 101 000 s times
930/1454 times 74.7/85.2. The screen adds five runs of the whole netlist to each state and input edge,
about 5 % more, since a state and input edge of ``make lib`` at commit 41c220d ran about 161 times. That
makes about 60 000 s, 2.1 hours on 8 cores, which is still over the 45 minutes of the main job. A third
cut, a coarser sensitivity index, was not tried. On the kit's 7 × 7 index the worst sensitivity centre of
the five built cells already stood at 3.6 to 10.6 allowances before refinement, so an index with fewer
points would miss further and the refinement would add the points back, each round with the centres of
its new intervals.

The cell step of ``make lib`` at commit 6dbdbd5, from a cold cache in a new clone and alone on the
machine, then took 5858 s on 8 cores and 39 605 s of ngspice time, 217 % of the 45 minutes of the main
job by itself. Its groups are given in ``reports/cells.md``. The sensitivity netlists took 3281 s of
wall time and 25 791 s of ngspice time, and the one-copy netlists 1546 s and 10 921 s. The projection
of 60 000 s of ngspice time was made on the rates of earlier runs, and part of the difference lies in
the machine, since the device step of the same run took 418 s of ngspice time where that of commit
43d6ac7 had taken 964 s. No cut that the method allows brings the step within its budget, so the time
of the main job is restated from this run. The whole ``make lib`` took 10 596 s, and the main job is
restated at three hours on 8 cores from a cold cache. Note that the spec check of that run shared two of
its cores with a CI run for its last 44 minutes, so that the margin of 3 minutes is smaller than the
machine alone would give. The 45 minutes stand in ``signoff/pending`` as ``missed:budget:make_lib``
with the measured cell step until the method is cut further.

The power part
~~~~~~~~~~~~~~

The power part of the cell step runs one copy a run, with a window of at least 5 ns after the edge at
the maximum step of the timing runs, on a power index that starts from the kit's 7 × 7 index.
In the cell step of commit abbe139 on all seven cells, in the build folder of ``make lib`` at commit
6dbdbd5, the power part ran 1641 decks of 8622 runs. 1302 of the decks were simulated, in 1003 s of
ngspice time and 150 s of wall time on 8 cores, and the other 339 came from the cache, from runs of the
same decks on sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_1 just before. At that rate the whole power
part costs about 1260 s of ngspice time and 190 s of wall time on 8 cores from a cold cache, 3 % of the
ngspice time of the cell step. Every power index of the seven cells met its bound on the kit's 7 × 7
index or, for sg13g2_inv_1, at 7 × 8, so the refinement added few runs. In the CI run at commit a062363
the power part of the four CI states took 216 decks of 1072 runs, 95 s of ngspice time and 52 s of wall
time on two cores.

``make lib`` from a cold cache is projected from its run at commit 6dbdbd5, 10 596 s, with about 190 s
for the power part and the spec time of the 21 power rows on top. Each power row is one or two copies
of a cell, or one copy a vector, and the spec check of ``make lib`` at commit a062363 took 4203 s on 6
cores for 78 rows where that of commit 6dbdbd5 had taken 4541 s on 8 cores for 57, so the power rows
add little beside the ``lvf_*`` rows. The projection therefore comes to about 10 800 s, the three hours
at which the main job is restated, with no margin left. ``missed:budget:make_lib`` keeps the measured
cell step.

The floor of the internal energy was set from the noise that the noise check of the power part
measured in every cell, the change of each internal energy between the energy decks' tolerances and
tolerances ten times tighter, as a share of the cycle's supply energy. The run was the cell step of
commit abbe139 on all seven cells, in the build folder of ``make lib`` at commit 6dbdbd5, whose cache held
the delay and sigma runs. The largest noise was 2.5e-4, that of sg13g2_mux2_2 at 18.6 ps and
0.6 pF with a rising input, and the floor was set at 3e-4. The other six cells read 5.0e-5 to 1.2e-4.
Every build measures the noise again and fails its second simulations where it passes the floor.

The window of the energy runs holds on for 5 ns at least, because a node inside a series stack that a
side input leaves on a transistor turning weak ends its swing below threshold and draws its charge in
equal shares per decade of time. The figures of the reference manual for sg13g2_nor3_1 come from one
run of the code below on one core, in a build folder of its own with the cache off.

.. code-block:: python

   from dataclasses import replace
   from pathlib import Path

   from jetty_sigma import cells, logic, power, spice

   build = Path("/tmp/tail_build")
   cell = cells.prepare("sg13g2_nor3_1", build)
   runner = spice.Runner(build, workers=1, cache=False)
   cell.function = logic.read_function(runner.run([logic.function_deck(cell.name, cell.ports, cell.netlist)])[0],
                                       cell.ports)
   cell.kit_loads = cells.load_index(cell.name)
   state = cell.state("A.B=0.C=0")
   probe = runner.run([cells.probe_deck(cell, state, [(0.0186, 0.001)])])[0]
   nominal = cells.read_probe(probe.values, state, 0, "probe")
   window, _ = power.arc_timing(state, 0.0186, nominal, "rise")
   transition = nominal["fall_transition"]
   for hold in (power.SETTLE * transition, 5e-9, 50e-9):
       settle = max(window.length, window.middle + nominal["cell_fall"]) + hold
       deck = power.energy_deck(cell, state, "rise", [(0.0186, 0.001, replace(window, settle=settle))],
                                label=f"_{hold:g}")
       columns = runner.run([deck])[0].tables[power.wave_table(0)]
       supply = power.measure(columns, "rise", "fall", 1e-15, 1.2, 1e-12, 1e-12, deck.name, check=False).supply
       print(f"{hold * 1e9:.3g} ns: {supply * 1e15:.3f} fJ")

It printed 0.323 fJ for a hold of eight output transitions, 0.158 ns, 0.586 fJ for 5 ns and 0.705 fJ
for 50 ns.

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
     - ``reports/cells.md``, ``make lib`` at commit 6dbdbd5 from a cold cache, for all seven cells
   * - finite differences
     - 1 %
     - one-sided against central differences, 0.28 % to 0.34 % at the middle point of each cell
     - the same
   * - linearity and the model
     - 1 %
     - the series gate source against ``alter`` of ``delvto``, 0.30 % to 0.49 %, and many copies
       against one copy at a 1 ps step, 0.02 %; the transistors left out of the sensitivity netlists
       at most 0.22 % of a variance at the screen points, and the kept transistors within 0.014 % of
       the whole netlist at the point of that check
     - the same
