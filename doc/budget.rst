=======
Budgets
=======

The budgets below are wall times for the 8-core machine and for a 2-core one. Characterisation is also given in core-minutes, because its jobs spread over every core. A measured figure replaces an estimate as each step is built, and names the run that made it.

1 Steps
=======

The steps and their budgets are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - 8 cores
     - 2 cores
     - Measured
   * - Build and extract one cell
     - 10 s
     - 10 s
     - 1.5 to 1.8 s for ogsp_pg_1 and ogsp_cm2_1 (``cell build``, 8 cores)
   * - Characterise the library at both corners
     - 8 min (60 core-min)
     - 30 min
     - 126 s wall and 10.0 core-minutes for ogsp_pg_1 and ogsp_cm2_1 (``views all`` in CI, 8 cores, commit 47ffb46)
   * - adder16 and twin through ORFS
     - 6 min
     - 10 min
     - not built yet
   * - Project tests
     - 6 min
     - 12 min
     - about 35 s (``make test``, 8 cores)
   * - ``signoff run``, whole
     - 20 min
     - 45 min
     - about 25 s with the four faults, the part of the 190 s CI run left after views and tests (8 cores, commit 47ffb46)
   * - ``.ci/run`` from a clean clone
     - 45 min
     - 100 min
     - see section 2

2 CI
====

``.ci/run`` prints its wall time and the core count as its last line. The runs in the following table were made on a clean clone with an empty ``HOME``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Cores
     - Wall time
   * - clean clone of commit 2f5067c (ogsp_pg_1 and ogsp_cm2_1), empty HOME
     - 8
     - 170 s, of which 112 s were ``views all`` (9.4 core-minutes of ngspice)
   * - clean clone of commit 47ffb46 (datasheet pictures and more tests), empty HOME
     - 8
     - 190 s, of which 126 s were ``views all`` (10.0 core-minutes of ngspice)
   * - clean clone of commit 8c74403, run under ``taskset -c 0,1`` on the 8-core machine, empty HOME
     - 2
     - 392 s, of which 283 s were ``views all`` (8.4 core-minutes of ngspice)
