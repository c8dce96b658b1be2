=============
Design review
=============

Before design work the plan was given, with the requirements alone, to three reviewers who had no part in it. Each finding below is a failing case that they worked through the plan, with the fix that was made and the test or run that covers it. A cover that a later issue builds is named as such and has its row in ``signoff/pending``.

1 Findings
==========

The findings and their covers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The machine sets ``PDK=sky130A``, and the kit's ``.spiceinit`` builds its model paths from ``$PDK_ROOT/$PDK``, so every ngspice run failed.
     - high
     - Every ngspice child runs with ``PDK=ihp-sg13g2``, and each command first loads the models with a one-device deck.
     - ``tests/characterise.test``: a run with ``PDK=sky130A`` that still loads the IHP models, and a wrong ``PDK_ROOT`` that fails with one line. ``tests/cli.test``: a ``PDK_ROOT`` without the kit.
   * - R2
     - Run folders named by sizing alone were reused after an edit of the layout script, so a planted layout fault was never built.
     - high
     - The run folder key hashes the sizes and every source that shapes the layout. Results are written under a temporary name and renamed when finished.
     - ``tests/build.test``: an edited copy of a layout script gets a new key and a new GDS. The ``[[fault]]`` entries for the G and P swap. Measurement folders per corner, supply and temperature come with ``cell measure`` (pending).
   * - R3
     - ``views all`` wrote the committed views in place, so the rebuilt check compared a file with itself.
     - high
     - ``views all`` writes ``build/views``, ``views install`` copies to ``views/``, and CI never runs it.
     - ``[[rebuilt]]`` entries compare ``views/`` with ``build/views/``. The ``[[fault]]`` ``stale_lef`` leaves a committed LEF stale and must fail rebuilt.
   * - R4
     - The routed check needs a block that uses every row cell, but adder16 needed all nine cells.
     - high
     - adder16 is routed from its first landing, with kit cells standing in for cells not built yet.
     - Pending: adder16 is not built yet, so ``ogsparse:routed`` is a row in ``signoff/pending``.
   * - R5
     - The loop stopped at zero sidepath slack on its own extraction, which left the sign-off corners 6 to 8 ps short.
     - high
     - Each point is judged at both sign-off corners with a margin of the larger of 10 ps and 2% of the sidepath delay, and the chosen point is routed again.
     - Pending: ``loop block`` and its tests are not built yet.
   * - R6
     - Characterisation was budgeted at 60 s a cell and corner, far below the 2,350 transients a corner of ogsp_csum4_1.
     - high
     - Jobs of one cell, corner and arc over ``nproc`` workers, with a window and step per grid point. The slowest side state is found at the middle point.
     - ``views all`` prints its core-minutes and wall time. The figure for ogsp_csum4_1 comes with that cell (pending).
   * - R7
     - On a 2-core machine CI summed to at least 88 minutes.
     - high
     - A 2-core column in the budget, fixed small CI grids, and a pending row while CI on 2 cores exceeds 60 minutes.
     - ``.ci/run`` prints its wall time and core count. The figure is in the budget table of ``doc/budget.rst``.
   * - R8
     - adder16 at transistor level took about 120 s a simulation, past the tests' budget for a 14-point loop.
     - medium
     - The path bench holds only the critical path, the sidepath and their real loads.
     - Pending: the path bench comes with adder16.
   * - R9
     - Points of equal area were never dominated, so a worse point stayed in the Pareto table.
     - medium
     - Dominated means no worse in every figure and better in one. The tie order of the chosen point is stated.
     - Pending: the Pareto tests come with ``loop cell``.
   * - R10
     - A cell whose NWell stops at the row edge leaves its n-tie 0.15 um outside the well in the lone cell.
     - medium
     - The template records the NWell from 1.75 to 4.17 um and the tie stripes with their implants.
     - ``signoff`` drc on every lone cell, and ``tests/template.test`` on the values read.
   * - R11
     - The slack row asked every conditional sum to beat its own group's carry, which fails by construction in group 1.
     - high
     - The slack is the last select carry's arrival less the last conditional sum's.
     - Pending: the path bench and its sign test come with adder16.

2 Second round
==============

A second round read the kit reference, device folding, the track grid and the routed block against the requirements and the sign-off's rules. The findings that this library has acted on so far are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R12
     - The kit reference could not end PASS or OPEN, because a missed median or delay cannot be a pending row in kind models, and the arcs check also samples between the kit's coarse grid points.
     - high
     - Kit cells are characterised on the kit's own indices with the first load interval split in four at equal ratios. A corner or cell that still misses is left out of the reference Liberty and listed in the sign-off's own form.
     - ``signoff run signoff/kitref.toml`` in ``.ci/run``. ``tests/kitref.test``: the added load points.
   * - R13
     - With the library moved to rc extraction, ``cell build`` would still extract c, so a loop would choose on netlists 9 to 14% faster than the sign-off's.
     - high
     - One setting, ``signoff/parasitics.toml``, is included by both sign-off configurations, read by ``cell build`` and hashed into the run key.
     - ``tests/kitref.test``: a changed setting gives a new run key, an rc build writes wire resistors, and a garbled or missing setting fails.
   * - R14
     - The installed platform lays Metal2 tracks at 0.42 um and Metal1 at 0.48 um, against the technology LEF's 0.48 um and 0.42 um. That grid meets the 0.48 um site at seven phases, so a pin with one via point is reached at one phase in seven, and adder16 alone tries only the orientations its placement happens to use.
     - high
     - ``tech/template.tcl`` writes ``tech/make_tracks.tcl`` from the technology LEF (x pitch 0.48 um and y pitch 0.42 um from Metal1 to Metal5), and adder16 and the pin-access array lay their tracks from it through ``MAKE_TRACKS``. The array places every ogsp cell in N, FN, FS and S beside itself and beside kit cells, and routes it with the same flow.
     - ``tests/template.test``: the committed tracks file equals a fresh read, and a layer off the grid is refused. ``make pinaccess`` in ``.ci/run``: ``blocks/pinaccess/access.tcl`` fails the run on a route violation or a pin without an access point.
   * - R15
     - The budget left out the kit reference, whose characterisation takes a 2-core CI near its hard limit.
     - high
     - The kit cells share the pool of ``views all``, and the budget has rows for their characterisation and sign-off run.
     - ``.ci/run`` held to two cores, timed and recorded in ``doc/budget.rst``.

3 Third round
=============

A third round read the driver edge, the time step, the measurement of leakage and the budgets against the requirements and the sign-off's rules. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R17
     - ogsp_csum4_1 needs 60 sweeps a corner with a ``when`` group per sense on its half-sum pairs, and a side-state search over every state of all eight other inputs would take 6,720 middle-point transients a corner. The library would pass 168 core-minutes with a search over each output's support and 421 with a search over all inputs.
     - high
     - The search covers only each output's support and legal states, and one transient serves every output that the same edge and side state sensitise. The budget has rows for the nine-cell library.
     - To come with ogsp_csum4_1: the characteriser's count of transients for csum4 against a hand count, and ``.ci/run`` held to two cores (pending rows ``cells:ogsp_csum4_1`` and ``budget:ci_two_cores_nine_cells``).
   * - R18
     - A smaller grid cannot be judged by the arcs check, which samples a cell library at grid points only. A 5 x 5 grid misreads ogsp_pg_1's cell_fall by 5.9% and a 4 x 4 grid by 8.6%, always fast.
     - medium
     - Every cell, ogsp_csum4_1 included, keeps the kit's 7 x 7 grid.
     - To come with ogsp_csum4_1, which is the cell that the reduced grid was meant for (pending row ``cells:ogsp_csum4_1``). Every cell built so far uses the 7 x 7 grid.
   * - R19
     - A timing group without ``when`` used the middle point's slowest side state everywhere, but the slower state can change across the grid. In the kit's xor2_1, cell_fall with !B is 43.7 ps slower than with B at 174 ps and 1 fF and 124.6 ps faster at the middle point.
     - medium
     - Each group's pick is checked at the grid's four corner points over every state that the group allows. A state that is greater there in delay or in transition, by more than 0.5% and 0.5 ps, is run over the whole grid, and each table takes the greatest value at each point.
     - ``tests/char_logic.test``: corners-2 to corners-7 with two states whose order flips between the middle and a corner, in both orders and by delay or by transition alone, and greatest-1 on two tables in both orders.
   * - R20
     - One mirrored rising edge stood for falling inputs too, but sg13g2_buf_1's falling edge has a shorter tail, and driving inv_1 with the mirrored edge read cell_rise 2.7% and rise_transition 3.7% off at the middle point.
     - medium
     - Each input is driven by sg13g2_buf_1's own rising or falling edge, recorded from its extracted netlist, and each Liberty file carries both edges as ``normalized_driver_waveform`` groups named on every input pin. ``[models] waveform`` stays unset.
     - ``tests/driver.test``: record-5 (each edge runs from share 0 to 1 and rises strictly), scale-1 and scale-2 (the scaled edge keeps each index's 20 to 80% time) and liberty-1 (OpenSTA reads the file with no warning). The kit reference's median errors with both edges are given in Characterisation, section 1.
   * - R21
     - ngspice's ``reset`` returns a session to the deck's ``.temp``, so a measurement that sets 110 C once and resets between points reads leakage at 25 C.
     - medium
     - The temperature is set after every reset, or the leakage at ``-temp`` runs in a deck of its own.
     - To come with ``cell measure``, which is the command that measures at ``-temp``: the comparison of its leakage at 110 C with an operating-point deck written apart (pending row ``commands:cell_measure``). The characteriser of ``views all`` measures each corner at the deck's own ``.temp`` and sets no other temperature.

4 Found in the built library
============================

A finding made on a built cell after it landed is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - ogsp_fa_1's carry mux passed a rising B before its select switched, so CO_N pulsed to ground with A and CI low.
     - high
     - A static mirror carry on a_n, b_n, ci_n.
     - Row ``fa_1_co_n_hold`` on bench ``fa_1_hold``; fault ``fa_1_carry_mux``.
   * - F2
     - ogsp_fa_1's S_N and CO_N power groups each hold an edge that switches both, and a two-cell kit energy adds a cell that the worst arc's edge leaves still.
     - low
     - Both documents say so.
     - ``tests/compare.test``: generate-15.
