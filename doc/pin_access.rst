================
Pin-access array
================

The pin-access array places every ogsp cell in each orientation that a row allows, beside itself and beside three kit cells, ties every signal pin of every instance to a top-level port of its own, and routes the block with ORFS on the ihp-sg13g2 platform. The routing tracks are those of the kit's technology LEF (x pitch 0.48 um and y pitch 0.42 um from Metal1 to Metal5), written by the row template. The array must route with no violation in the detailed router and with no pin that the router cannot reach. A placement in another block can then only put a cell in a position that the array has already tried.

1 Array
=======

``blocks/pinaccess/pinaccess.tcl`` reads the ``cells`` array of the ``[library]`` table in ``signoff/ogsparse.toml`` and the LEF of each cell, and writes the netlist ``pinaccess.v``, the placement ``pinaccess.place`` and the die and core in ``pinaccess.mk``. The three files are committed with the generator, and a test holds them equal to a fresh run. A cell joins the array when it joins the configuration.

Each single-height cell takes two abutting rows, an unflipped row for N and FN and a flipped row above it for FS and S. Both rows hold the same 18 slots, listed in the following table, where A is the first orientation of the row (N or FS) and B the second (FN or S). The kit neighbours are sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_and2_1, and each takes the orientation of its part of the row.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Part
     - Slots, left to right
     - Edges tried
   * - A
     - inv_1, cell, cell, nand2_1, cell, and2_1, cell, inv_1
     - the cell against itself and against each kit cell on both sides
   * - B
     - cell, cell, nand2_1, cell, and2_1, cell, inv_1
     - the same in the mirrored orientation
   * - mixed
     - cell (A), cell (B), cell (A)
     - the cell against its own mirror image on both edges

The rows of the array are listed in the following table. Bands of two rows are two empty rows apart, and every band keeps 10 sites and 2 rows clear of the core edge. Rows are added above and below the bands until the die edge offers 1.5 um for each port.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Row
     - Cell
     - Orientations
     - Instances of the cell
     - Width (sites)
   * - 26
     - ogsp_pg_1
     - N, FN
     - 6 N, 5 FN
     - 137
   * - 27
     - ogsp_pg_1
     - FS, S
     - 6 FS, 5 S
     - 137
   * - 30
     - ogsp_cm2_1
     - N, FN
     - 6 N, 5 FN
     - 148
   * - 31
     - ogsp_cm2_1
     - FS, S
     - 6 FS, 5 S
     - 148
   * - 34
     - ogsp_cm2_2
     - N, FN
     - 6 N, 5 FN
     - 247
   * - 35
     - ogsp_cm2_2
     - FS, S
     - 6 FS, 5 S
     - 247
   * - 38
     - ogsp_fa_1
     - N, FN
     - 6 N, 5 FN
     - 423
   * - 39
     - ogsp_fa_1
     - FS, S
     - 6 FS, 5 S
     - 423
   * - 42
     - ogsp_tgmux2_1
     - N, FN
     - 6 N, 5 FN
     - 137
   * - 43
     - ogsp_tgmux2_1
     - FS, S
     - 6 FS, 5 S
     - 137

The array holds 180 instances and 730 ports (462 inputs and 268 outputs) on a die of 248.16 x 302.40 um. The core starts at (17.76, 18.90) um, a point on both the site grid and the track grid, so each cell meets the block's tracks as its own layout meets the template's grid.

A double-height cell on DoubleCoreSite takes one band on an unflipped row pair, in N and FN only. Its kit neighbours are stacked two high, the upper one flipped, and ``pinaccess.mk`` then sets ``ADDITIONAL_SITES``. The generator's test covers such a band, but no double-height cell has been routed yet. Neither the platform's technology LEF nor the kit's defines DoubleCoreSite, so a LEF read by the flow must define it first.

2 Flow
======

The block is run by ``tclsh blocks/pinaccess/run.tcl``, which clears the last run, calls ORFS with ``DESIGN_CONFIG=blocks/pinaccess/config.mk``, ``WORK_HOME=build/orfs`` and ``NUM_CORES`` from the environment or else the machine's core count, and then runs the check of section 3. The settings that differ from the platform's are listed in the following table. Every other setting, the PDN, the tap cells and the routing layers Metal2 to Metal5 included, is the platform's own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Setting
   * - ``SYNTH_NETLIST_FILES``
     - ``pinaccess.v``, so synthesis is skipped
   * - ``SDC_FILE``
     - ``pinaccess.sdc``, a virtual clock of 10 ns with zero input and output delays
   * - ``DIE_AREA``, ``CORE_AREA``
     - from ``pinaccess.mk``
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``
     - ``build/views/lef/ogsp_*.lef`` and ``build/gds/ogsp_*.gds``
   * - ``ADDITIONAL_TYP_LIBS``
     - ``build/views/lib/ogsparse_typ_1p20V_25C.lib``, because the platform builds its Liberty list from the typical files
   * - ``MAKE_TRACKS``
     - ``tech/make_tracks.tcl``
   * - ``PRE_FLOORPLAN_TCL``
     - ``hold.tcl``, which joins the supply pins and then marks every instance and every signal net dont_touch
   * - ``POST_FLOORPLAN_TCL``
     - ``place.tcl``, which places every instance from ``pinaccess.place`` with status FIRM (fixed)
   * - ``DONT_BUFFER_PORTS``, ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``
     - 1, since no buffer or repair could be placed among held nets and fixed cells
   * - ``SKIP_ANTENNA_REPAIR``, ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1, since a repair diode on a held net stops the flow (ODB-0373)

OpenROAD's ``global_connect`` passes over dont_touch instances, so the supplies are joined before the cells are held, as in adder16. With antenna repair on, the global router found antenna violations on two long port wires of the array. Its repair added a jumper to one and then tried a diode on the other, which OpenROAD refuses on a held net, so antenna repair is off in the array. The array does not judge antennas, and adder16 keeps the platform's repair. The supply nets themselves stay free, because the PDN adds their pins.

The placement hook checks that each row has the flip that its index implies (R0 for even rows and MX for odd ones), that each instance stands on a row that allows its orientation, and that no instance is left out. With every instance fixed, global placement finds no movable instance and detailed placement keeps every cell where it stands.

3 Check
=======

``blocks/pinaccess/access.tcl`` runs in OpenROAD on the final database and reads only what the router wrote. It prints one line and exits with a non-zero status at the first failure, and writes its table (``build/orfs/reports/ihp-sg13g2/pinaccess/base/pin_access.txt``) only when every item passes. Its inputs are named by the variables ``PINACCESS_ODB``, ``PINACCESS_PLACE``, ``PINACCESS_DRC``, ``PINACCESS_LOG`` and ``PINACCESS_TABLE``. The items are checked in the order of the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Fails when
   * - Route log (``5_2_route.log``)
     - it is missing, a line reports a pin with no access point or an unconnected or unrouted pin, a line is an error, the pin access summary counts a pin without an access point, the log does not show the route finishing, or it holds no violation count
   * - Route DRC report (``5_route_drc.rpt``)
     - it is missing, a line cannot be read or stands outside a violation, or it holds any violation (an empty report is the router's way of saying there is none)
   * - Both
     - the log's last violation count is not zero
   * - Placement
     - an instance is missing, moved, turned, or no longer fixed
   * - Database
     - a signal pin of any instance has no access point chosen by the router, a net is left unrouted, or a pin of any cell has no access point in any orientation placed
   * - Orientations
     - a single-height ogsp cell is not placed in all four orientations, or a double-height one in N and FN

The router stores the access points of each pin once for each class of instances that it found alike (same master, orientation and track offset), and OpenROAD's Tcl interface does not return them by class. The check therefore clears one class of a master at a time in the database it has read, and counts the points of each pin that go. The database is never written back. Where an orientation holds more than one class, the least count is reported. The router keeps the access points of the cheapest kind that gives it enough, so a count is not every on-grid point of the pin.

4 Results
=========

The figures in this section come from ``make pinaccess NUM_CORES=4`` (``tclsh blocks/pinaccess/run.tcl``) on the sources of commit 6db73db, on the 8-core machine. The route ended with no violation (512 after the first iteration, then 281, 187, 72, 4, 3, 3 and 0), an empty route DRC report and no pin without an access point. The router found 32 classes of instances, which is the eight masters in four orientations each, so every instance of a master in one orientation met the tracks at the same offset. ORFS took 111 s of wall time, 69 s of it in the detailed route. The four cells other than ogsp_fa_1 have the same access points as in the run on the sources of commit 1ada407, and the three oldest cells as in the runs of commit 3e88346 and of the CI on a clean clone of commit e73eba5.

The access points of each pin of each ogsp cell, as the router stored them in that run, are listed in the following table. Each orientation gives the same count. Every cell width is a whole number of 0.48 um sites and the row height is nine 0.42 um tracks, so a mirrored cell meets the tracks at the same offset as an unmirrored one.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - Cell
     - Pin
     - N
     - FN
     - FS
     - S
   * - ogsp_pg_1
     - G_N
     - 3
     - 3
     - 3
     - 3
   * - ogsp_pg_1
     - P_N
     - 8
     - 8
     - 8
     - 8
   * - ogsp_pg_1
     - A_N
     - 9
     - 9
     - 9
     - 9
   * - ogsp_pg_1
     - B_N
     - 4
     - 4
     - 4
     - 4
   * - ogsp_cm2_1
     - GG_N
     - 7
     - 7
     - 7
     - 7
   * - ogsp_cm2_1
     - GP_N
     - 4
     - 4
     - 4
     - 4
   * - ogsp_cm2_1
     - G_N
     - 7
     - 7
     - 7
     - 7
   * - ogsp_cm2_1
     - P_N
     - 3
     - 3
     - 3
     - 3
   * - ogsp_cm2_1
     - GPREV_N
     - 4
     - 4
     - 4
     - 4
   * - ogsp_cm2_1
     - PPREV_N
     - 5
     - 5
     - 5
     - 5
   * - ogsp_cm2_2
     - GG_N
     - 3
     - 3
     - 3
     - 3
   * - ogsp_cm2_2
     - GP_N
     - 3
     - 3
     - 3
     - 3
   * - ogsp_cm2_2
     - G_N
     - 6
     - 6
     - 6
     - 6
   * - ogsp_cm2_2
     - P_N
     - 6
     - 6
     - 6
     - 6
   * - ogsp_cm2_2
     - GPREV_N
     - 5
     - 5
     - 5
     - 5
   * - ogsp_cm2_2
     - PPREV_N
     - 3
     - 3
     - 3
     - 3
   * - ogsp_fa_1
     - CO_N
     - 4
     - 4
     - 4
     - 4
   * - ogsp_fa_1
     - S_N
     - 4
     - 4
     - 4
     - 4
   * - ogsp_fa_1
     - A
     - 4
     - 4
     - 4
     - 4
   * - ogsp_fa_1
     - B
     - 3
     - 3
     - 3
     - 3
   * - ogsp_fa_1
     - CI
     - 5
     - 5
     - 5
     - 5
   * - ogsp_tgmux2_1
     - X
     - 8
     - 8
     - 8
     - 8
   * - ogsp_tgmux2_1
     - A0
     - 3
     - 3
     - 3
     - 3
   * - ogsp_tgmux2_1
     - A1
     - 3
     - 3
     - 3
     - 3
   * - ogsp_tgmux2_1
     - S
     - 8
     - 8
     - 8
     - 8
