================
Characterisation
================

``views all`` characterises every library cell and every kit reference cell at both corners with ngspice, on the netlists that ``signoff extract`` writes. Each input is driven by an edge of the kit's sg13g2_buf_1, each transient is stepped under ngspice's truncation control, each timing group takes the slowest side state that it allows and is checked at the grid's corner points, and the work is cut into jobs of at most one grid sweep that a pool of single-threaded ngspice sessions runs, the longest first. The code is split accordingly into ``lib/driver.tcl``, ``lib/decks.tcl``, ``lib/arcs.tcl``, ``lib/jobs.tcl`` and ``lib/tables.tcl``, with ``lib/characterise.tcl`` holding the settings and the plan of a run.

1 Driver edges
==============

The kit's tables were made with an sg13g2_buf_1 driving each input (sg13g2_stdcell release notes, Rev0.1.0), so the library drives its inputs with that buffer's own edges. ``views all`` extracts the buffer with ``signoff extract signoff/kitref.toml sg13g2_buf_1`` and records its edges at each corner in a deck of two buffers in a chain. A ramp of 50 ps from rail to rail drives the first buffer, the first drives the second, and the second drives 30 fF. The first buffer gives the second the input edge of a real driver. The kit's release notes name the driver but not its load, so the load was chosen among those tried below as the one that brought the kit reference closest to the kit's shipped tables at both corners. Into 30 fF the buffer's own 20 to 80% time is 130 ps rising and 99 ps falling at the typical corner, between the kit's second and third slew indices, so the edge is that of a buffer in use rather than at its lightest load.

An edge is taken from the second buffer's output. It starts where the output last leaves its first rail, after the dip that the buffer's own switching couples onto it, and it ends where the output comes within 0.01% of the other rail, which point is written as share 1. The time is written at 17 shares of the swing, in units of the edge's own 20 to 80% time and counted from share 0, and is scaled to each slew index. The rising edge is used for every rising input and the falling edge for every falling one. The two differ in their tail, as the following table shows for the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Rising, 50 to 98%
     - Falling, 50 to 98%
     - Rising, length
     - Falling, length
   * - typ_1p20V_25C
     - 1.62
     - 1.37
     - 4.59
     - 3.84
   * - slow_1p08V_125C
     - 1.57
     - 1.32
     - 4.43
     - 3.69

All figures of the table are in units of the edge's 20 to 80% time. Each Liberty file carries both edges as ``normalized_driver_waveform`` groups on the ``lu_table_template`` ``driver_waveform_template`` (input transition by normalised voltage), named ``sg13g2_buf_1_rise`` and ``sg13g2_buf_1_fall`` by ``driver_waveform_rise`` and ``driver_waveform_fall`` on every input pin. The sign-off's arcs check reads these groups and drives its own decks with the same edges, so ``[models] waveform`` is left unset.

The kit reference was characterised under five input edges, and ``signoff run signoff/kitref.toml`` compared each with the kit's shipped tables. Its median errors are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Input edge
     - typ_1p20V_25C (%)
     - slow_1p08V_125C (%)
   * - Straight ramp with the same 20 to 80% time, as before
     - 2.48
     - 2.19
   * - The buffer's rising edge into 3 fF, mirrored for falling inputs
     - 1.36
     - 1.26
   * - The buffer's rising and falling edges into 3 fF
     - 1.51
     - 1.25
   * - The buffer's rising and falling edges into 12 fF
     - 1.22
     - 1.01
   * - The buffer's rising and falling edges into 30 fF (chosen)
     - 1.14
     - 1.02

Each try is one run of ``tclsh benches/driver_edges.tcl`` with the try's ``-edge`` and ``-load``, which characterises the kit reference alone as ``views all`` does, followed by ``signoff run signoff/kitref.toml``, on 8 cores with the characteriser and time step of this page. The try into 3 fF was ``views all`` itself with that load, and the chosen one was also reproduced to the digit by the CI runs of section 5. The straight ramp is the only try whose sign-off failed: its arcs check found sg13g2_inv_1's fall_transition at the slow corner 5.0% above ngspice between grid points (50.68 ps against 48.26 ps at 57.6 ps and 7.74 fF). The same ramp passed before the time step changed (median 2.68% at the typical corner and 2.29% at the slow corner in the CI run of commit 185ac83). With either buffer edge every try passed, and the medians fall as the buffer's load grows.

The FO4 bench of ``benches/fo4_inv.tcl`` tells the other side. A chain of sg13g2_inv_1 in ngspice gives an FO4 delay of 60.4 ps at the typical corner, and the FO4 read from the kit reference's Liberty was 62.9 ps under the straight ramp, 69.0 ps under the buffer edges into 3 fF and 70.7 ps into 30 fF, against 61.4 ps from the kit's shipped Liberty. The chain's own edges are an inverter's, with a shorter tail than the buffer's, so a table made with the buffer's edge reads a chain about 17% slow at that point. The kit's shipped table sits closer to the chain there only because its FO4 load falls between its first two load indices, where it is read by interpolation. The test ``fo4-bench`` of ``tests/core_path.test``, which holds the kit reference's FO4 to within 10% of the chain, is a listed miss in ``signoff/pending`` for this reason.

2 Time step
===========

Each transient runs under ngspice's truncation control with ``.option trtol=0.1 chgtol=1e-16``. Against ngspice's default ``trtol`` of 7 this allows a local truncation error 70 times smaller, while the Newton iterations keep the default ``reltol`` of 1e-3. The largest step is the window over 100 or 60 ps, whichever is smaller. The window covers the whole input edge and a settling time of 0.5 ns plus 40 ns/pF of load, so the 60 ps cap holds from about 0.14 pF up, where the internal energy is a small difference of two large charges.

The setting was chosen with ``benches/step_control.tcl``, which runs a fixed sample twice in one pool: the middle point and the four corner points of the first arc of every library cell and every kit reference cell, both output edges, at both corners, 340 transients each time. The reference is a fixed largest step of one eightieth of an estimate of the output edge, kept between 0.1 and 12.5 ps, which is half the step that the characteriser used before. The bench prints the worst error of delay, slew and internal energy against the limits of 0.5% or 0.5 ps, 1% or 1 ps and 2% or 0.2 fJ, and the ratio of the core time of the two settings. The settings tried are listed in the following table, each from one run of the bench on 8 cores, with the worst error given as a share of its limit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Setting
     - Delay
     - Slew
     - Energy
     - Core time
     - Verdict
   * - ``trtol=0.1 chgtol=1e-16``, window over 100, at most 60 ps (chosen)
     - 0.51
     - 0.65
     - 0.56
     - 0.163
     - pass
   * - ``trtol=1 reltol=2e-4 chgtol=1e-16``, window over 200
     - 0.65
     - 1.00
     - 1.73
     - 0.154
     - fail
   * - ``trtol=1 reltol=1e-4 chgtol=1e-16``, window over 100
     - 0.68
     - 0.61
     - 4.96
     - 0.141
     - fail
   * - ``trtol=1 reltol=1e-4 chgtol=1e-16``, window over 400
     - 0.37
     - 0.63
     - 0.45
     - 0.248
     - pass
   * - ``trtol=0.1 chgtol=1e-16``, window over 50, at most 60 ps
     - 0.51
     - 0.65
     - 0.56
     - 0.156
     - pass
   * - ``trtol=0.1 chgtol=1e-16 method=gear``, window over 100, at most 60 ps
     - 0.35
     - 0.44
     - 1.48
     - 0.180
     - fail
   * - ``trtol=0.1 chgtol=1e-16 klu``, window over 100, at most 60 ps
     - 0.51
     - 0.65
     - 0.56
     - 0.160
     - pass, but see below
   * - ``trtol=0.2 chgtol=1e-16 klu``, window over 100, at most 60 ps
     - 0.62
     - 1.01
     - 1.25
     - 0.149
     - fail
   * - ``trtol=0.3 chgtol=1e-16 klu``, window over 100, at most 60 ps
     - 0.83
     - 1.37
     - 0.88
     - 0.151
     - fail
   * - ``trtol=0.3 chgtol=1e-16 klu``, window over 150, at most 60 ps
     - 0.83
     - 1.37
     - 0.72
     - 0.153
     - fail
   * - ``trtol=1 chgtol=1e-16 klu``, window over 100, at most 60 ps
     - 1.62
     - 2.87
     - 0.88
     - 0.139
     - fail

The first four rows were run at commit 3063058 and the rest at commit b917885, where the chosen setting's own figures were the same. The core time is the chosen setting's share of the reference's, summed over the jobs of each (53.7 s against 330.3 s for the chosen setting). Every setting kept its delays and slews within the limits, and the energy decided. A setting fails where a load of 0.6 pF (the largest of a drive-2 cell) is reached with a largest step above about 100 ps, where the internal energy read up to 11.5% low, so the chosen setting caps the step at 60 ps. Its worst delay error was -0.26% (sg13g2_nand2_1, slow corner, rising output, 2.507 ns and 1 fF), its worst slew error +0.65% (ogsp_tgmux2_1, slow corner, falling output, 2.507 ns and 1 fF) and its worst energy error -1.89% (-0.11 fJ, sg13g2_and2_2, slow corner, rising output, 0.329 ns and 129.6 fF). The bench ran on 4 workers beside another characterisation, which loads both settings alike; the later rows ran on 8 workers with nothing beside them.

The later rows looked for a cheaper setting. Every looser ``trtol`` failed the slew limit at the largest slew and the smallest load, where a slow input moves the output's crossing between coarse steps, and Gear integration read the internal energy at 0.13 pF 3.7% low. A window over 50 changed no figure of the sample and saved less than the spread of repeated runs of one setting, so the chosen setting was kept. ngspice's KLU solver also changed no figure of the sample, and on ogsp_fa_1's decks it cut the user time of a 49-transient job from 28.4 s to 21.3 s (medians of three runs), because the factoring of its matrix of about 200 nodes took about a third of the analysis time with the Sparse solver (ngspice's ``rusage``). In ``views all``, though, KLU found the matrix singular in the operating points of two of ogsp_fa_1's side-state jobs at the typical corner (node ``sum_ci_n__a_2475_504n1``, between two transistors that are both off) and fell back to gmin stepping, which the characteriser counts as an error, so the Sparse solver stays. The kit's own ngspice set-up warns that KLU does not yet work for every simulation.

3 Side states
=============

The side states of an arc are the states of the other inputs under which the output follows the input. Every state is run at the grid's middle point, and each timing group takes the slowest of the states it allows: the group without ``when`` allows all of them, and each ``when`` group of a non-unate arc the states of its sense. Ties within 0.1 ps go to the first state in order, which puts first the states that leave the other outputs still.

Each group's pick is then checked at the grid's four corner points against every other state that the group allows. A state whose delay or transition is greater than the pick's at any corner, by more than 0.5% and 0.5 ps (the step bench's own limit on delay), is run over the whole grid as well, and each table of the group takes the greatest value at each point, delay, transition and internal energy apart. The side state named for the group stays the pick. The tables of the following cells take the greatest of several states in the run of section 5, and those of ogsp_fa_1, whose carry is a mirror gate, in ``views all`` on the sources of commit 6db73db.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ogsp_cm2_1
     - 1 of 10
     - 1 of 10
   * - ogsp_cm2_2
     - 1 of 10
     - 1 of 10
   * - ogsp_fa_1
     - 16 of 24
     - 15 of 24
   * - ogsp_tgmux2_1
     - 2 of 10
     - 2 of 10
   * - sg13g2_a21o_1
     - 1 of 6
     - 1 of 6
   * - sg13g2_a21o_2
     - 1 of 6
     - 1 of 6
   * - sg13g2_xor2_1
     - 4 of 12
     - 4 of 12
   * - sg13g2_xnor2_1
     - 4 of 12
     - 4 of 12
   * - sg13g2_mux2_1
     - 6 of 10
     - 6 of 10

A table here is one output edge of one timing group, so an arc with ``when`` groups counts six and any other arc two. ogsp_pg_1 and the other kit cells have one side state to each group, or none that the corner check found greater. In ogsp_fa_1 two thirds of the tables take more than one state, so most of its groups are swept over the grid more than once.

4 Jobs
======

A task holds the transients whose results are read together, such as one arc's grid sweeps, and the pool cuts it into jobs of at most 49 transients, one 7 x 7 sweep, in run order, so that the joined results are the same whatever the cut. The jobs that lead to further tasks, which are the side-state searches, run first, and the rest run longest first by their count of transients times the size of the cell's netlist. Each job is one ngspice session that loads the models once and sets every run's sources and loads with ``alter``, because a ``reset`` between runs cost 0.19 s a run on ogsp_fa_1's netlist, a quarter of its transient. ``views all`` prints a line as each job finishes with the jobs done out of those known, the core-minutes so far, and the cell, corner and arc.

Two kinds of transient are not run twice. The middle and corner points that the side-state check measured for a state are taken into that state's grid sweep as they are, so a sweep runs 44 of its 49 points when its state was checked. A run is defined by its slew, load, input levels and window, and the sweep takes a measure only for a run equal to the checked one in all of them. ``views all`` wrote Liberty files identical to the byte with and without this, in a run of commit b917885 and a run of the working sources with this change alone, and the test ``known-kit-1`` of ``tests/characterise.test`` compares the tables of both ways on ogsp_cm2_1. Second, a run whose output or internal node has not reached its rail by the end of its window (within 2% of the supply) is run again with a window twice as long, up to eight times, and the other runs of its job keep their measures. Before, the whole task ran again: at the slow corner one run of ogsp_fa_1 at the smallest slew and load, with A low and CI high, left the internal node ``sum`` at 1.03 V when B fell, and so its two arcs from B and their side-state checks ran twice, about 7 core-minutes. Pin capacitance runs, whose outputs must end on the rails that their functions give, are run again in the same way.

5 Runs
======

The figures of sections 1 and 3 come from ``views all`` in the ``.ci/run`` of a clean clone of commit 3063058 on 8 cores with an empty ``HOME``, and were the same in ``views all`` on the working sources of that commit before it. The kit reference's median errors there were 1.14% at the typical corner and 1.02% at the slow corner, against 2.68% and 2.29% with the straight ramp and the fixed step in the CI run of commit 185ac83. The characterisation took the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Transients
     - Core-minutes
     - ``views all`` wall
   * - commit 185ac83, ``.ci/run``, 8 cores
     - 15,192
     - 94.3 (library 68.8, kit reference 25.5)
     - 992.4 s
   * - commit 3063058, ``.ci/run``, 8 cores
     - 19,026
     - 63.6 (library 53.4, kit reference 10.1)
     - 510.6 s
   * - commit 3063058, ``.ci/run``, held to two cores
     - 19,026
     - 65.2 (library 53.9, kit reference 11.3)
     - 2,005.0 s
   * - commit 7bee20a, ``.ci/run``, held to two cores
     - 17,818
     - 51.2 (library 41.6, kit reference 9.6)
     - 1,583.2 s
   * - commit 3c6fb03, ``.ci/run``, 8 cores
     - 17,818
     - 35.8 (library 29.4, kit reference 6.4)
     - 292.9 s

The transients of the last two rows were counted from the decks that the run left, with the first decks of the two side-state tasks that ran again. Commit 3c6fb03 changes only tests after commit 7bee20a. The Liberty of both corners was the same to the byte in the two runs, and the kit reference's median errors stayed at 1.14% and 1.02%. Against a run of ``views all`` at commit b917885 the typical Liberty was the same to the byte, and the slow one differs in the arcs from B of ogsp_fa_1, whose runs now keep the usual window where before all of them took the doubled one (at most 0.34%).

The core-minutes of a run depend on how loaded the machine is, and the sources of commit 7bee20a took from 35.8 to 52.9 core-minutes in the runs of this section, all on the same day, so the characterisers were also run side by side in one run of ``views all`` each, started together on the same machine and each held to three cores of its own (``taskset -c 2-4`` and ``taskset -c 5-7``). In the first such run, of clean clones of commits 185ac83 and 3063058, the earlier one took 89.2 core-minutes (library 66.8, kit reference 22.4) and 1,967.5 s, and the new one 67.2 core-minutes (library 54.1, kit reference 13.1) and 1,386.7 s. In the second, of commit 185ac83 against commit 7bee20a while the ``.ci/run`` of commit 7bee20a held the other two cores, the earlier one took 85.5 core-minutes (library 63.2, kit reference 22.3) and 1,901.6 s, and the new one 52.9 core-minutes (library 42.4, kit reference 10.5) and 1,098.2 s.

The corner check added a quarter to the transients, and each transient took a little over half the core time it took before, so at commit 3063058 the whole fell to 0.75 of the earlier core-minutes side by side. Taking the checked points into the sweeps and running again only the runs that had not settled brought it to 0.62 (library 0.67, kit reference 0.47), and not to the half that was the aim. ogsp_fa_1 takes about three quarters of the library's time (21.6 of 29.4 core-minutes in the 8-core run): the corner check finds a greater state in 17 of its 24 timing tables at the typical corner, so nearly every side state that its groups allow is swept, and none of the time-step settings of section 2 that were cheaper held the bench's limits. ``signoff/pending`` lists the budget rows that these runs miss.
