Run-time budget
===============

The CI run, ``.ci/run``, must end within 60 minutes on the
machine where CI runs, 8 cores now, and should end within 45. Its time on 2 cores, the smallest machine
of its kind, is measured under ``taskset -c 0,1`` at every change of its content and recorded on this
page. A run past 60 minutes there stands in ``signoff/pending`` as ``missed:budget:ci_two_cores`` with
its time, and a run past 100 minutes blocks the change. The main job, ``make lib`` with its sign-off,
must end within 45 minutes on 8 cores from a cold cache, and both jobs within 8 GB of memory. The main
job does not meet its budget, and it stands in ``signoff/pending`` as ``missed:budget:make_lib`` with
its measured time.

This page records the measured times of both jobs. A run time is the wall time that ``/usr/bin/time``
gave for the whole job, or that a step, pytest or sign-off printed for its part. The cost of each group
of runs inside a step is held by the report of that step, because the cache keeps the ngspice time of
every result and a report written from cached results still gives it, marked as cached.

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
   * - ``.ci/run`` at commit 6e7eb4d, alone on the machine, in a clone outside the project's folder,
       where sign-off found no lock to compare
     - 2
     - 1643 s
     - 17 s for the CI device step, 172 s for the mismatch step, 484 s for the cell step with its power
       part, 229 s for the tests, 583 s for sign-off's spec check of 16 rows and 124 s for its faults check
   * - ``.ci/run`` at commit 52814d8, beside the last 12 minutes of the spec check of ``make lib`` at
       commit 0e21bde and then alone on the machine
     - 2
     - 1525 s
     - 12 s for the CI device step, 156 s for the mismatch step, 453 s for the cell step with its power
       part, 221 s for the tests, 545 s for sign-off's spec check of 16 rows and 110 s for its faults check
   * - ``make lib`` at commit 0e21bde in a new clone from a cold cache, under ``taskset -c 2-7``; the
       other two cores ran ``.ci/run`` at commit 46b38ed during its cell step, and the cell step of
       commit 5dafa4f from its cache and ``.ci/run`` at commit 52814d8 during its spec check
     - 6
     - 9905 s
     - 89 s for the device step, 54 s for the mismatch step, 5594 s for the cell step, 12 s for the tests
       of the whole build and 4148 s for sign-off's spec check of 78 rows; 2.97 GB of memory at most
   * - the cell step of ``make lib`` at commit 5dafa4f, in a new clone under ``taskset -c 0,1``, with
       every run taken from the cache of ``make lib`` at commit 0e21bde, beside its spec check; the
       build checks of the whole build, its tests and the three bench checks followed
     - 2
     - 891 s
     - 890 s for the cell step, which wrote ``reports/cells.md``, 8 s for the tests of the whole build
   * - ``.ci/run`` at commit 46b38ed, beside the cell step of that ``make lib``. It failed in its tests
       on the planted second-simulation test, which commit 6fc3871 mended
     - 2
     - 1137 s to the failure
     - 13 s for the CI device step, 363 s for the mismatch step, 520 s for the cell step with its power
       part and 197 s for the tests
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

The groups below come from the reports of ``make lib`` at commit 0e21bde, which ran every step from a
cold cache in a new clone under ``taskset -c 2-7``. ``reports/devices.md`` and ``reports/mismatch.md``
are those of that run. ``reports/cells.md`` was written again from the same cache at a later commit,
which it names, and gives the ngspice time of each group as cached.

.. list-table::
   :header-rows: 1

   * - Group
     - Decks
     - Wall time on 6 workers
     - ngspice time summed over the workers
   * - device tables, full grid, with the reference device and the unseen points
     - 570
     - 89 s
     - 317 s
   * - mismatch step, one pairs deck of 1000 pairs and one signature deck for each geometry
     - 58
     - 54 s
     - 298 s
   * - cell step of the seven cells, every state
     - 25 410
     - 5594 s
     - 28 986 s

The cell step's groups, summed over their batches, were these.

.. list-table::
   :header-rows: 1

   * - Group
     - Decks
     - Copy-runs
     - Wall time on 6 workers
     - ngspice time summed over the workers
   * - functions, one DC netlist for each cell
     - 7
     - not counted by the step
     - 1 s
     - 2 s
   * - probes of the kit's index and of the screen points
     - 114
     - 6460
     - 61 s
     - 344 s
   * - screen, whole netlists at the middle and the four corners of the kit's index
     - 76
     - 14 540
     - 157 s
     - 917 s
   * - sensitivity netlists, 7 batches
     - 2740
     - 357 985
     - 3062 s
     - 18 100 s
   * - one-copy netlists of the Liberty indexes, 13 batches
     - 20 569
     - 121 461
     - 1461 s
     - 7906 s
   * - second simulations
     - 263
     - not counted by the step
     - 102 s
     - 545 s
   * - power part, leakage, energy, passive energy and its second simulations
     - 1641
     - 8622
     - 231 s
     - 1172 s

The rest of the step's wall time, about 520 s, went to reading waveforms, refining the indexes and
writing the tables between batches.

The whole step does not fit the CI budget on two cores beside the other steps and sign-off. CI
therefore characterises only the states that the CI configuration's ``lvf_*`` rows judge, given as
``--states`` by ``make check``, one of each cell that the CI run builds, and starts every index from
those of ``make lib``, committed as ``benches/cell_indexes.json``, so that a met index costs one check.
The two mismatch faults run no simulation of the cell step. Each runs its row's two Monte Carlo samples
again.

Cost per copy-state
-------------------

A copy-state is one copy of a state's sensitivity netlist, so that a state of a cell of T transistors
counts 4T + 1 copy-states. The copies of the transistors that the side inputs hold off are left out, as
the screen of each state and input edge in ``reports/cells.md`` gives them, and a state counts the mean
of the copies that its two input edges keep. The cost of the step grows with the copy-states, since
every sensitivity netlist holds that many copies and the Liberty indexes grow with the states.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - States
     - Copy-states, whole netlists
     - Copy-states kept
   * - sg13g2_inv_1
     - 2
     - 1
     - 9
     - 9
   * - sg13g2_nand2_1
     - 4
     - 2
     - 34
     - 28
   * - sg13g2_nor3_1
     - 6
     - 3
     - 75
     - 63
   * - sg13g2_buf_8
     - 4
     - 1
     - 17
     - 17
   * - sg13g2_mux2_2
     - 12
     - 6
     - 294
     - 182
   * - sg13g2_xnor2_1
     - 10
     - 4
     - 164
     - 120
   * - sg13g2_a221oi_1
     - 10
     - 21
     - 861
     - 511

In ``make lib`` at commit 0e21bde the cell step cost 31.2 s of ngspice time for each of the 930
copy-states kept, and the CI cell step of four states at commit 46b38ed 520 s of wall time on two cores.
The CI list holds sg13g2_mux2_2, sg13g2_nor3_1, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2_1, and
sg13g2_mux2_2 stands in ``signoff/pending`` as ``unbuilt:ci:sg13g2_mux2_2``. Its state S.A0=1.A1=0,
whose row the swap fault needs, and the fault's two samples of that row join the CI run with the
Liberty step.

Two cuts of the method keep the cell step as it is. Neither changes what the step reads off a run.

.. list-table::
   :header-rows: 1

   * - Cut
     - Held against the method without it
   * - copies left out for the transistors that the side inputs hold off, where the whole netlist at
       the middle and the four corners of the kit's index gives each a share below 0.1 % of the
       variance of the edge's delay and transition
     - the second simulation of the kept transistors against the whole netlist, in every state at
       1.263 ns and the second load of the kit's index, within 1 % of the sigma (``reports/cells.md``),
       and ``test_cut_netlist_against_the_whole_netlist`` on sg13g2_nor3_1 A.B=0.C=0
   * - windows that end 1.25 delays and slews after the input's 50 % point instead of 2
     - ``test_window_against_the_longer_window`` on sg13g2_nor3_1 A.B=0.C=0 at its slowest and lightest
       and its fastest and heaviest point, nominal values within 1e-6 and sigma within 0.1 %

No cut that the method allows brings the cell step within the 45 minutes of the main job. On the kit's
7 × 7 index the worst sensitivity centre of the seven cells stands at 2.6 to 10.6 allowances in
``reports/cells.md``, so an index with fewer points would miss further and the refinement would add the
points back.

The power part
~~~~~~~~~~~~~~

The power part of the cell step runs one copy a run, with a window of at least 5 ns after the edge at
the maximum step of the timing runs, on a power index that starts from the kit's 7 × 7 index. In
``make lib`` at commit 0e21bde it cost 4 % of the ngspice time of the cell step, as the table above
gives. Every power index of the seven cells met its bound on the kit's 7 × 7 index or, for
sg13g2_inv_1, at 7 × 8, so the refinement added few runs.

The floor of the internal energy is set above the noise that the noise check of the power part
measures in every cell, the change of each internal energy between the energy decks' tolerances and
tolerances ten times tighter, as a share of the cycle's supply energy. ``reports/cells.md`` gives the
noise of each cell, the largest being that of sg13g2_mux2_2 at 2.5e-4, and the floor stands at 3e-4.
Every build measures the noise again and fails its build checks where it passes the floor.

The window of the energy runs holds on for 5 ns at least, because a node inside a series stack that a
side input leaves on a transistor turning weak ends its swing below threshold and draws its charge in
equal shares per decade of time. The window check of every cell, against a window three times as
long, holds the energy within half its allowance, as ``reports/cells.md`` gives it.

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
     - ``reports/cells.md``, from ``make lib`` at commit 0e21bde from a cold cache, for all seven cells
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
