=======
Budgets
=======

The budgets below are wall times for the 8-core machine and for a 2-core one. Characterisation is also given in core-minutes, because its jobs spread over every core. A measured figure replaces an estimate as each step is built, and names the run that made it. Every budget that a measured run misses is a row in ``signoff/pending`` until a later run brings it back.

1 Steps
=======

The steps and their budgets are listed in the following table. The library holds ogsp_pg_1, ogsp_cm2_1, ogsp_cm2_2, ogsp_fa_1 and ogsp_tgmux2_1, the kit reference twelve kit cells, and adder16 and the pin-access array go through ORFS. Both are extracted with rc and share the pool of ``views all``, which prints the ngspice time of each part.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Step
     - 8 cores
     - 2 cores
     - Measured
   * - Build and extract one cell
     - 10 s
     - 10 s
     - 0.9 to 1.5 s for each of the three cells with rc extraction (``cell build``, 8 cores, commit 4a1f3e6)
   * - Characterise the library at both corners
     - 15 min (110 core-min for the nine cells, of which 60 for ogsp_csum4_1)
     - 55 min
     - 29.4 core-minutes for the five cells (``.ci/run``, 8 cores, clean clone of commit 3c6fb03), 41.6 held to two cores (clean clone of commit 7bee20a) and 42.4 on three cores beside another characterisation (Characterisation, section 5), within the 50 core-minutes left for the eight cells other than ogsp_csum4_1. ogsp_fa_1 takes about three quarters, because the corner check of its side states sweeps nearly every state its groups allow. The five cells took 53.4 core-minutes at commit 3063058, and before the driver edges and the truncation-controlled step 68.8 (clean clone of commit 185ac83) and 65.4 (clean clone of commit d397bbe).
   * - Characterise the kit reference at both corners
     - 4 min (25 core-min with the twin's cells)
     - 13 min
     - 6.4 core-minutes for the twelve kit cells, in the same pool (``.ci/run``, 8 cores, clean clone of commit 3c6fb03), and 9.6 held to two cores (clean clone of commit 7bee20a), against 10.1 at commit 3063058 and 25.5 before the driver edges (clean clone of commit 185ac83)
   * - ``views all``, library and kit reference together
     - 8 min
     - 45 min
     - 292.9 s on 8 cores, of which 270.4 s characterisation (``.ci/run``, clean clone of commit 3c6fb03), and 419.2 s in a run of the working sources of commit 7bee20a earlier the same day, both within the budget of 8 min. 1,583.2 s held to two cores (``.ci/run``, clean clone of commit 7bee20a), within the budget of 45 min. At commit 3063058 it took 510.6 s and 2,005.0 s.
   * - ``signoff run signoff/kitref.toml``
     - 1 min
     - 2 min
     - 7 s (8 cores, commit 4a1f3e6)
   * - adder16, twin and pin-access array through ORFS
     - 8 min
     - 15 min
     - adder16 77 s and the pin-access array 139 s on 8 cores (``.ci/run``, clean clone of commit 3063058), 106 s and 184 s held to two cores (same commit). The twin is not built yet.
   * - Project tests
     - 6 min
     - 12 min
     - 89 s with the two Icarus runs of adder16's full bench (``.ci/run``, 8 cores, clean clone of commit 3063058) and 134 s held to two cores (same commit)
   * - ``signoff run signoff/ogsparse.toml``, whole
     - 5 min
     - 10 min
     - 212 s on 8 cores and 339 s held to two cores for both configurations, with the routed block, the held-majority row of ogsp_fa_1 and six faults (``.ci/run``, clean clone of commit 7fd867f, its wall time less the timed steps)
   * - ``.ci/run`` from a clean clone
     - 45 min
     - 110 min
     - see section 2

2 CI
====

``.ci/run`` prints its wall time and the core count as its last line. The runs in the following table were made on a clean clone with an empty ``HOME``. The 2-core runs were held to two cores of the 8-core machine with ``taskset -c 0,1``. CI on two cores must stay under the hard limit of 120 minutes. No such run has been made with the nine cells of the first release yet, so ``signoff/pending`` carries a row until one is measured under it.

.. list-table::
   :header-rows: 1
   :widths: 50 10 40

   * - Run
     - Cores
     - Wall time
   * - clean clone of commit 2f5067c (ogsp_pg_1 and ogsp_cm2_1), empty HOME
     - 8
     - 170 s, of which 112 s were ``views all`` (9.4 core-minutes of ngspice)
   * - clean clone of commit 47ffb46 (datasheet pictures and more tests), empty HOME
     - 8
     - 190 s, of which 126 s were ``views all`` (10.0 core-minutes of ngspice)
   * - clean clone of commit 8c74403, held to two cores, empty HOME
     - 2
     - 392 s, of which 283 s were ``views all`` (8.4 core-minutes of ngspice)
   * - clean clone of commit 40f9283 (three cells and the kit reference, rc extraction), empty HOME
     - 8
     - 308 s, of which 222 s were ``views all`` (25.6 core-minutes of ngspice)
   * - clean clone of commit c091e0c, held to two cores, empty HOME
     - 2
     - 1,027 s, of which 878 s were ``views all`` (28.4 core-minutes of ngspice: library 17.3, kit reference 11.1)
   * - clean clone of commit b77c338 (fingers down to 0.15 um), empty HOME
     - 8
     - 328 s, of which 242 s were ``views all`` (27.7 core-minutes of ngspice: library 17.3, kit reference 10.4)
   * - clean clone of commit e73eba5 (adder16 and the pin-access array through ORFS), empty HOME
     - 8
     - 505 s: ``views all`` 219 s (24.5 core-minutes of ngspice), adder16 81 s, pin-access array 74 s, core path 8 s, tests 76 s
   * - clean clone of commit e73eba5, held to two cores, empty HOME
     - 2
     - 1,197 s: ``views all`` 781 s (25.3 core-minutes of ngspice), adder16 101 s, pin-access array 86 s, core path 9 s, tests 94 s
   * - clean clone of commit d397bbe (ogsp_fa_1, ogsp_tgmux2_1 and four more kit cells), empty HOME
     - 8
     - 1,431 s: ``views all`` 999 s (91.6 core-minutes of ngspice: library 65.4, kit reference 26.2), adder16 93 s, pin-access array 149 s, core path 8 s, tests 94 s
   * - clean clone of commit d397bbe, held to two cores, empty HOME
     - 2
     - 3,160 s: ``views all`` 2,576 s (82.8 core-minutes of ngspice: library 58.5, kit reference 24.3), adder16 111 s, pin-access array 184 s, core path 8 s, tests 113 s
   * - clean clone of commit 185ac83 (before the driver edges and the truncation-controlled step), empty HOME
     - 8
     - 1,469 s: ``views all`` 992.4 s (94.3 core-minutes of ngspice: library 68.8, kit reference 25.5), tests 104 s
   * - clean clone of commit 3063058 (driver edges, truncation-controlled step, corner check of the side states), empty HOME
     - 8
     - 944 s: ``views all`` 510.6 s (63.6 core-minutes of ngspice: library 53.4, kit reference 10.1), adder16 77 s, pin-access array 139 s, core path 7 s, tests 89 s
   * - clean clone of commit 3063058, held to two cores, empty HOME
     - 2
     - 2,681 s: ``views all`` 2,005.0 s (65.2 core-minutes of ngspice: library 53.9, kit reference 11.3), adder16 106 s, pin-access array 184 s, core path 6 s, tests 134 s
   * - clean clone of commit 7bee20a (checked points taken into the sweeps, only unsettled runs run again), held to two cores, empty HOME, beside two ``views all`` runs on the other six cores
     - 2
     - 2,232 s: ``views all`` 1,583.2 s (51.2 core-minutes of ngspice: library 41.6, kit reference 9.6), adder16 106 s, pin-access array 175 s, core path 8 s, tests 151 s
   * - clean clone of commit 3c6fb03 (the tests of commit 7bee20a's per-run settle check), empty HOME
     - 8
     - 642 s: ``views all`` 292.9 s (35.8 core-minutes of ngspice: library 29.4, kit reference 6.4), adder16 52 s, pin-access array 131 s, core path 7 s, tests 86 s
   * - clean clone of commit 7fd867f (ogsp_fa_1 with a mirror carry, its held-majority row and fault), empty HOME
     - 8
     - 777 s: ``views all`` 299.7 s (36.9 core-minutes of ngspice: library 30.4, kit reference 6.5), adder16 61 s, pin-access array 108 s, core path 5 s, tests 91 s
   * - clean clone of commit 7fd867f, held to two cores, empty HOME
     - 2
     - 1,686 s: ``views all`` 1,036.3 s (33.7 core-minutes of ngspice: library 27.4, kit reference 6.2), adder16 76 s, pin-access array 126 s, core path 4 s, tests 105 s

3 First test run
================

In a fresh clone ``make test`` first runs ``views all`` and routes adder16, because some of its benches read the built views, the kit reference and the routed netlist. The runs in the following table were made on a clean clone with an empty ``HOME`` and nothing built.

.. list-table::
   :header-rows: 1
   :widths: 50 10 40

   * - Run
     - Cores
     - Wall time
   * - ``make test`` in a clean clone of commit 3a8f90b
     - 8
     - 1,124 s: ``views all`` 931.8 s (89.1 core-minutes of ngspice: library 63.1, kit reference 26.0), 346 tests passed
   * - ``make test`` in a clean clone of commit d7c79ed, held to two cores
     - 2
     - 2,946 s: ``views all`` 2,749.3 s (88.7 core-minutes of ngspice: library 63.3, kit reference 25.4), 404 tests passed
