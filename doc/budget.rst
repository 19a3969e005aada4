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
     - 407 s
     - commit 5a022ca, ``git clone`` into a new folder, then
       ``time (HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run)``
   * - ``make lib``, whole, with ``build/cache``, ``build/devices`` and ``build/mismatch`` removed
       first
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
