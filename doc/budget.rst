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
     - 80 s
     - commit a487290, ``git clone`` into a new folder, then
       ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
   * - ``make lib``, whole, with ``build/cache`` and ``build/devices`` removed first
     - 8
     - 173 s
     - commit daa46f2, ``time make lib``
   * - the device step of that ``make lib``
     - 8
     - 126 s
     - the same run, as printed in ``reports/devices.md``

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
     - 535 s of ngspice time summed over the workers, for the tables, the reference device and the
       unseen points together
     - ``make lib`` at commit daa46f2
   * - unseen points, full grid: 1000 points of each device in decks of 100
     - 20
     - included above; the table lookups at these points run in the main process
     - the same
   * - device tables, CI grid: 4 slices of each device, the reference device and 200 unseen points
       of each device
     - 32
     - 22 s of wall time for the step on 2 cores
     - the ``.ci/run`` above

Of the 80 s of the CI run, the CI device step printed 22 s, the tests 16 s and sign-off's spec check
1 s. The remaining 41 s or so went to creating the virtual environment and installing the pinned
packages, which the run did not time apart.

Of the 126 s of the full device step, the progress lines show 70 s for its first 568 decks on 8 workers.
The rest went to assembling the tables and to the lookups at the 2000 unseen points, which run in
the main process on one core.
