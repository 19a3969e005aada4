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
     - 101 s
     - commit 9fd46fd, ``git clone`` into a new folder, then
       ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
   * - ``make lib``, whole, with ``build/cache`` and ``build/devices`` removed first
     - 8
     - 200 s
     - commit a45f2c2, ``time make lib``
   * - the device step of that ``make lib``
     - 8
     - 192 s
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
     - 743 s of ngspice time summed over the workers, for the tables, the reference device and the
       unseen points together
     - ``make lib`` at commit a45f2c2
   * - unseen points, full grid: 1000 points of each device in decks of 100
     - 20
     - included above; the table lookups at these points run in the main process
     - the same
   * - device tables, CI grid: 4 slices of each device, the reference device and 200 unseen points
       of each device
     - 32
     - 23 s of wall time for the step on 2 cores
     - the ``.ci/run`` above

Of the 101 s of the CI run, the CI device step printed 23 s, the tests 19 s and sign-off's spec check
2 s. The remaining 57 s or so went to creating the virtual environment and installing the pinned
packages, which the run did not time apart.
