Run-time budget
===============

The CI run must end within 45 minutes on 2 cores, with a hard limit of 60 minutes, and the main job
within 45 minutes on 8 cores from a cold cache, in 8 GB of memory. This page records the measured
times of both and of the groups of runs inside them. Each figure names the run that made it.

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - Run that made it
   * - ``.ci/run`` on a clean clone with an empty HOME, under ``taskset -c 0,1``
     - 2
     - 1923 s
     - commit 6b23c32, ``git clone`` into a new folder, then ``.ci/run`` under ``/usr/bin/time`` with
       ``env -i PATH=$PATH HOME=$(mktemp -d) taskset -c 0,1``
   * - the steps of that run
     - 2
     - 21 s for the CI device step, 216 s for the mismatch step, 736 s for the cell step, 146 s for
       the tests, 376 s for sign-off's spec check and 385 s for its faults check
     - the same run, as printed by the steps, pytest and sign-off
   * - ``.ci/run`` as above, stopped in sign-off's faults check, whose rebuilds reran the cell step
       in each copy before ``--sensitivities-from`` (C7 of ``doc/design_review.rst``)
     - 2
     - 21 s, 248 s, 947 s and 150 s for the same steps, and 504 s for the spec check
     - commit 6bac15b, run the same way while ``make lib`` ran on the other six cores
   * - ``make lib``, whole, in a fresh clone with an empty ``build/``
     - 6
     - 1708 s
     - commit 1b76580, ``time taskset -c 2-7 make lib`` in a new clone, while ``.ci/run`` ran on cores
       0 and 1
   * - the device, mismatch and cell steps of that ``make lib``
     - 6
     - 128 s, 76 s and 1018 s
     - the same run, as printed in ``reports/devices.md``, ``reports/mismatch.md`` and
       ``reports/cells.md``
   * - sign-off's spec check of the main configuration in that ``make lib``, 8 rows of the device
       and mismatch steps and 6 ``lvf_*`` rows of two samples each
     - 6
     - 453 s
     - the same run
   * - ``.ci/run`` on a clean clone with an empty HOME, under ``taskset -c 0,1``, before the cell step
     - 2
     - 407 s
     - commit 5a022ca, ``git clone`` into a new folder, then
       ``time (HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run)``
   * - ``make lib``, whole, with ``build/cache``, ``build/devices`` and ``build/mismatch`` removed
       first, before the cell step
     - 8
     - 212 s
     - commit 7561d22, ``time make lib``
   * - the device step of that ``make lib``
     - 8
     - 106 s
     - the same run, as printed in ``reports/devices.md``
   * - the mismatch step of that ``make lib``
     - 8
     - 61 s
     - the same run, as printed in ``reports/mismatch.md``

Groups of runs
--------------

.. list-table::
   :header-rows: 1

   * - Group
     - Decks
     - Cost
     - Run that made it
   * - device tables, full grid: one DC, one AC and one ramp deck for each of 91 slices of each device
     - 546
     - 443 s of ngspice time summed over the workers, for the tables, the reference device and the
       unseen points together
     - ``make lib`` at commit 7561d22
   * - unseen points, full grid: 1000 points of each device in decks of 100
     - 20
     - included above; the table lookups at these points run in the main process
     - the same
   * - mismatch step: one pairs deck of 1000 pairs and one signature deck for each of 16 NMOS and
       13 PMOS geometries
     - 58
     - 408 s of ngspice time summed over the workers, 59 s of wall time for the decks on 8 workers
     - the same
   * - sign-off spec check of the main configuration: two table benches, and four Monte Carlo benches
       of two samples each
     - 10 runs
     - 42 s
     - the same
   * - device tables, CI grid: 4 slices of each device, the reference device and 200 unseen points
       of each device
     - 32
     - 18 s of wall time for the step on 2 cores
     - the ``.ci/run`` above
   * - mismatch step in CI, the same 58 decks as in ``make lib``
     - 58
     - 220 s of wall time for the step on 2 cores
     - the same
   * - sign-off spec check of the CI configuration, the same benches as the main one apart from the
       smaller table benches
     - 10 runs
     - 104 s on 2 cores
     - the same

Of the 407 s of the CI run, the CI device step printed 18 s, the mismatch step 220 s, the tests 26 s
and sign-off's spec check 104 s. The remaining 39 s or so went to creating the virtual environment and
installing the pinned packages, which the run did not time apart. CI runs the whole mismatch step
because the step has no smaller form that could stand for it, and its 58 decks fit the budget.

Of the 106 s of the full device step, the progress lines show 58 s for its 568 decks on 8 workers.
The rest went to assembling the tables and to the lookups at the 2000 unseen points, which run in
the main process on one core.

Cell step
---------

The cell step of ``make lib`` characterises every state of sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_nor3_1. Its groups of runs in ``make lib`` at commit 1b76580, from a cold cache on 6 workers,
were these.

.. list-table::
   :header-rows: 1

   * - Group
     - Decks
     - ngspice time summed over the workers
   * - functions, one DC deck for each cell
     - 3
     - 1 s
   * - probes of the kit index and the centres, at most 40 points a deck
     - 18
     - 101 s
   * - sensitivity netlists at the 49 points of the kit index and the 36 centres of each of 6 states
     - 510
     - 965 s
   * - probes and sensitivity netlists at the side midpoints of missed centres
     - 12 and 297
     - 69 s and 700 s
   * - probes and sensitivity netlists at the new points and centres of the refined index
     - 29 and 1054
     - 232 s and 2169 s
   * - second simulations, three decks for each cell
     - 9
     - 14 s

The step took 1018 s of wall time and 4250 s of ngspice time, about 2 s of one core for each
sensitivity netlist on average over the three cells.

The whole step does not fit the CI budget on two cores beside the other steps and sign-off. CI
therefore characterises only the three states that the CI configuration's ``lvf_*`` rows judge, given
as ``--states`` by ``make check``. In the CI run at commit 6b23c32 that took 736 s on two cores.
The two mismatch faults run no simulation of the cell step. Each runs its row's two Monte Carlo
samples again, 385 s for both in that run.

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
     - 3 %, or 0.15 ps where sigma is below 5 ps
     - at the centres of the refined index, 54 of 132, 93 of 288 and 150 of 432 centres of the three
       cells miss, by up to 11.7 times the allowance, the worst between 0.001 and 0.0122 pF; these stand
       in ``signoff/pending``
     - ``reports/cells.md``, ``make lib`` at commit 1b76580
   * - finite differences
     - 1 %
     - one-sided against central differences, 0.31 % to 0.50 % at the middle point of each cell
     - the same
   * - linearity and the model
     - 1 %
     - the series gate source against ``alter`` of ``delvto``, 0.30 % to 0.34 %, and many copies
       against one copy at a 1 ps step, 0.02 %
     - the same

