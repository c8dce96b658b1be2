=======
adder16
=======

adder16 adds three 16-bit operands X, Y and Z modulo 2^16, the three-operand sum of section II of "A 4-GHz 130-nm Address Generation Unit With 32-bit Sparse-Tree Adder Core". It is the library's proof block: it uses every row cell of the library, and ORFS places and routes it on the ihp-sg13g2 platform.

1 Design
========

Operands pass negative-level input latches while CLK is low, and a row of full adders compresses them to S_N and CO_N. A row of the kit's positive-level latches (sg13g2_dlhq_1) holds S_N and CO_N while CLK is low, and the adder core evaluates while CLK is high. The sums pass negative-level output latches, so operands applied in one low phase appear on S in the next.

At bit i, ogsp_pg_1 takes A_N = S_N[i] and B_N = CO_N[i-1], and the half sum is H[i] = S_N[i] ^ CO_N[i-1]. Bit 0 takes no carry, so its B_N is held high by a tie cell, and bit 15 needs no pg cell. The sparse tree gives C_N[3], C_N[7] and C_N[11] in the four radix-2 levels of the following table. Each group k of bits 4k to 4k+3 forms conditional sums, and in groups 1 to 3 its carry selects SUM0 or SUM1 of bits 1 to 3 and forms bit 0 with an XNOR. Group 0 has no carry in, so its sums are SUM0 and H[0].

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Level
     - Nodes
     - Cell
   * - 1
     - (1:0), (3:2), (5:4), (7:6), (9:8), (11:10)
     - ogsp_cm2_1
   * - 2
     - (3:0)
     - ogsp_cm2_2
   * - 2
     - (7:4), (11:8)
     - ogsp_cm2_1
   * - 3
     - (7:0)
     - ogsp_cm2_2
   * - 4
     - (11:0)
     - ogsp_cm2_2

A node that reaches bit 0 gives a group carry, drives that group's three selects and its XNOR, and is ogsp_cm2_2. Such a node has no use for its GP_N, so its PPREV_N is held high. The group signals are merged in a Sklansky prefix, which for 16 bits is the tree above.

``blocks/adder16/adder16.tcl`` writes the netlist ``blocks/adder16/adder16.v``. The width is a parameter, a multiple of 4 from 8 to 32. The tree inserts no buffers, and at 32 bits no node drives more than three merges and one group's selects. One table in the generator gives the cell of each role, listed in the following table. A role whose library cell is not built yet takes a kit stand-in, and naming the library cell in that table replaces the stand-in everywhere.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - Role
     - Cell in adder16
     - Library cell
     - Instances
   * - input_latch
     - sg13g2_dllrq_1, RESET_B held high
     - ogsp_dlln_1
     - 48
   * - compressor
     - ogsp_fa_1 (CO_N of bit 15 left open)
     - ogsp_fa_1
     - 16
   * - core_latch
     - sg13g2_dlhq_1
     - (kit cell)
     - 31
   * - pg
     - ogsp_pg_1
     - ogsp_pg_1
     - 15
   * - half_sum
     - sg13g2_xor2_1
     - ogsp_xor2_1
     - 16
   * - merge
     - ogsp_cm2_1
     - ogsp_cm2_1
     - 8
   * - carry_merge
     - ogsp_cm2_2
     - ogsp_cm2_2
     - 3
   * - csum
     - twelve kit gates (seven in group 0)
     - ogsp_csum4_1
     - 4
   * - select
     - ogsp_tgmux2_1
     - ogsp_tgmux2_1
     - 9
   * - low_sum
     - sg13g2_xnor2_1
     - ogsp_xnor2_1
     - 3
   * - output_latch
     - sg13g2_dllrq_1, RESET_B held high
     - ogsp_dlln_1
     - 16

2 Place and route
=================

``make adder16`` runs ORFS on the committed netlist into ``build/orfs``. The settings that differ from the platform's are listed in the following table. Every other setting, among them the PDN, the routing layers Metal2 to Metal5 and the fill cells, is the platform's.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - ``SYNTH_NETLIST_FILES``
     - ``blocks/adder16/adder16.v``, no synthesis
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``
     - the library's LEF and GDS from ``build/views`` and ``build/gds``
   * - ``LIB_FILES``
     - the kit's slow Liberty and ``ADDITIONAL_LIBS``, the library's slow Liberty
   * - ``SDC_FILE``
     - ``blocks/adder16/adder16.sdc``: CLK at 5.0 ns, inputs and outputs at 20% of the period
   * - ``MAKE_TRACKS``
     - ``tech/make_tracks.tcl``: x pitch 0.48 um and y pitch 0.42 um on Metal1 to Metal5
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45%, 0.60
   * - ``PRE_FLOORPLAN_TCL``
     - ``blocks/adder16/keep_cells.tcl``: the ogsp cells are marked dont_touch

The platform's config.mk builds its Liberty list from its own corner lists and does not read ``ADDITIONAL_LIBS``, so the configuration sets ``LIB_FILES`` itself. OpenROAD's ``global_connect`` passes over dont_touch instances, so ``keep_cells.tcl`` joins the supply pins before it marks the cells. Without that, the cells' VDD and VSS stayed off the supply nets in the database and the sign-off's LVS of the routed block failed.

The first route stopped in pin access with no access point for P_N of ogsp_cm2_2. The two-finger carry merge joined P_N's pads with a Metal2 strap that covered its whole Metal1 pin, and the LEF lists that strap as an obstruction. The strap now lands at the left end of the pin, and a Via1 on the 0.48 um track grid fits on the pin clear of it.

ORFS writes the KLayout technology file that merges the GDS on its first run, with the library's LEF files of that time, and keeps it. When ogsp_tgmux2_1 joined the library, its flipped instances reached the GDS one row height too low, and the sign-off's DRC and LVS of the block failed. ``make adder16`` therefore clears the block's work folder before each run. The results of the route are listed in the following table (``make adder16 NUM_CORES=4`` on the sources of commit 6db73db).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 143.74 x 143.74 um
   * - Core area
     - 11,481.5 um2
   * - Cell area, fill left out
     - 6,760.5 um2 (59% of the core)
   * - Instances
     - 370, and 573 fill and decap cells
   * - Detailed route violations
     - 0
   * - Wire length
     - 6,240 um
   * - Worst setup slack at the slow corner
     - 0.58 ns

The cell area by group is listed in the following table. It is summed from the routed DEF by ``blocks/adder16/area.tcl``, and its block total equals the design area that ORFS reports. The core holds the pg cells, half sums, tree, conditional sums, selects and low sums. Tie cells that the flow adds beside a latch are counted with that latch's row. The compressor row of sixteen ogsp_fa_1 takes 1,045.1 um2, where the 77 kit gates that stood in for it took 845.5 um2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Group
     - Cells
     - Area (um2)
   * - core
     - 98
     - 1,462.4
   * - positive latches
     - 31
     - 956.2
   * - input latches
     - 96
     - 1,741.8
   * - compressors
     - 16
     - 1,045.1
   * - output latches
     - 32
     - 580.6
   * - tie
     - 1
     - 7.3
   * - clock tree
     - 32
     - 502.6
   * - port buffers
     - 64
     - 464.5
   * - block
     - 370
     - 6,760.5

``signoff run signoff/ogsparse.toml`` takes the routed database and GDS in its ``[routed]`` entry. Its routed check found that the block uses every row cell as now drawn, and that the GDS passes the kit's DRC deck and LVS.

3 Function
==========

``blocks/adder16/adder16_tb.v`` checks a netlist against X + Y + Z modulo 2^16 through the two clock phases, and ``blocks/adder16/simulate.tcl`` compiles and runs it in Icarus with the library's Verilog and the kit's cell models. Each vector is checked just before the rising edge that ends the next low phase, and again before the falling edge after it, while the output latches hold. The vectors are 51 corner cases (zeros, ones, the longest carry chains, alternating bits and each group's carry alone) and 10,000 random operand triples from a fixed seed. The tests run the bench on the generated and on the routed netlist, and both pass all 10,051 vectors. The planted fault ``crossed_carries`` swaps the carries of groups 1 and 2 in the generator, and the bench then fails.

4 Core path
===========

The core path runs from the positive latches' Q to the output latches' D, so no latch arc enters it. ``make core_path`` times it with OpenSTA at both corners on the routed netlist and the SPEF that ORFS extracts, with the kit's shipped Liberty for kit cells and the library's Liberty for ogsp cells. It takes the greatest difference of arrival between a Q and a D over every path, which at the slow corner is not the worst-slack path. The results are listed in the following table (``make core_path`` on the route of section 2, sources of commit 6db73db). The FO4 delay of the table is that of sg13g2_inv_1 in the kit reference's Liberty, so it carries the same input-edge convention as the library's tables, the edges of the kit's sg13g2_buf_1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Core path delay
     - 798.9 ps
     - 1,283.2 ps
   * - FO4 delay of sg13g2_inv_1, kit reference Liberty
     - 70.7 ps
     - 113.4 ps
   * - Core path in those FO4
     - 11.30
     - 11.32
   * - Sum of OpenSTA's cell delays
     - 789.5 ps
     - 1,274.1 ps
   * - Sum of the Liberty delays
     - 794.7 ps
     - 1,279.0 ps
   * - Wire share
     - 1.2%
     - 0.7%

The path runs from core_latch_co_2 through pg_3, merge_3_2, merge_3_0, merge_7_0 and merge_11_0 to the select of bit 14 (ogsp_tgmux2_1, S to X), the critical path of the plan. The sum of the Liberty delays is computed apart from OpenSTA, by looking up each cell's arc at the input slew and the total load that OpenSTA reports. It must agree with OpenSTA's cell delays within 5% in all and 10% for each cell, and it agrees within 0.7% and 1.1%. OpenSTA reduces the routed load to an effective capacitance, so its delays are slightly smaller.

The FO4 delay of the kit reference's Liberty is that of sg13g2_inv_1 driving four times its own input capacitance at the slew it produces itself. ``tclsh benches/fo4_inv.tcl`` simulates a chain of the kit's extracted inverter, each stage loaded by four, whose stages see the edges of inverters rather than of the buffer. At typ it gives 60.4 ps, 14.6% below the kit reference's 70.7 ps and 1.7% below the 61.4 ps of the kit's shipped Liberty (run on the sources of commit 6db73db). The kit reference's figure misses the bench's 10% and stays a listed miss in ``signoff/pending``.
