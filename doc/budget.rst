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
     - 115 s wall and about 9 core-minutes for ogsp_pg_1 and ogsp_cm2_1 (``views all``, 8 cores)
   * - adder16 and twin through ORFS
     - 6 min
     - 10 min
     - not built yet
   * - Project tests
     - 6 min
     - 12 min
     - 33 s (``make test``, 8 cores)
   * - ``signoff run``, whole
     - 20 min
     - 45 min
     - 1 min without faults (8 cores)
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
   * - clean clone of the landing that adds ogsp_pg_1 and ogsp_cm2_1
     - 8
     - to be measured
