=============
Kit reference
=============

The project's characteriser is held to the kit's own cells. Twelve cells of sg13g2_stdcell (inv_1, inv_2, nand2_1, or2_1, and2_1, and2_2, a21o_1, a21o_2, o21ai_1, xor2_1, xnor2_1 and mux2_1) are extracted from the kit's layouts by ``signoff extract signoff/kitref.toml``, characterised by ``views all`` with the decks and the pool of workers of the library, and written to ``build/kitref/lib`` at both corners. ``signoff run signoff/kitref.toml`` then simulates their tables again and compares the median error of the delays and slews with the kit's shipped tables, which must be at most 10%. The kit cells never enter ``views/``.

The grid of a kit cell is the kit's own, with the first load interval split in four at equal ratios (0.001, 0.0022, 0.00484, 0.01064 and 0.0234 pF for a drive-1 cell). On the kit's 7 x 7 grid alone the sign-off's sample between grid points missed by 10 to 14% in that interval, where a slow input into a light load bends the delay too sharply for a straight line.

The library's cells and the kit reference's cells are characterised on the netlists that ``signoff extract`` writes from their layouts. One setting, ``parasitics`` in ``signoff/parasitics.toml``, chooses the kind of extraction for both sign-off configurations and for ``cell build``, and it is hashed into the run folder key. The setting is ``"rc"``: Magic extracts the wire resistance of every net as well as the capacitance.

1 Choice of rc
==============

The kit reference was characterised and signed off with each setting, and the signoff reference check compared the median error of the delays and slews with the kit's shipped tables. The medians are listed in the following table. The signed medians show that the project's characteriser reads the kit cells slightly faster than the kit's tables with either kind, and that rc narrows the gap in every table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Median, c (%)
     - Median, rc (%)
     - cell_fall, c / rc (%)
     - cell_rise, c / rc (%)
     - fall_transition, c / rc (%)
     - rise_transition, c / rc (%)
   * - typ_1p20V_25C
     - 3.55
     - 3.12
     - -4.32 / -3.83
     - -2.89 / -2.51
     - -2.12 / -1.07
     - -1.31 / -0.75
   * - slow_1p08V_125C
     - 2.93
     - 2.66
     - -3.92 / -3.53
     - -3.08 / -2.81
     - -1.21 / -0.48
     - -0.83 / -0.46

The median of each cell is listed in the following table for the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - c (%)
     - rc (%)
   * - sg13g2_inv_1
     - 6.66
     - 6.54
   * - sg13g2_inv_2
     - 7.29
     - 7.04
   * - sg13g2_nand2_1
     - 5.34
     - 4.99
   * - sg13g2_or2_1
     - 2.06
     - 1.51
   * - sg13g2_and2_1
     - 2.53
     - 1.82
   * - sg13g2_and2_2
     - 4.67
     - 4.21
   * - sg13g2_a21o_1
     - 2.47
     - 1.77
   * - sg13g2_a21o_2
     - 5.20
     - 4.74

The unsigned medians are the signoff reference check's own figures. The signed and per-cell medians were computed from the check's ``reference.CORNER.csv`` files, as the error of each entry relative to the kit's table. Both runs were ``views all`` followed by ``signoff run signoff/kitref.toml`` on the sources of commit 6d37340 on 8 cores, once with ``parasitics = "c"`` and once with ``parasitics = "rc"``. Both ended SIGNOFF PASS. The medians include the load points that the kit reference adds below the kit's second load index, where the kit's value is itself read between its own points.

2 Input edge
============

The kit's tables were made with an sg13g2_buf_1 driving each input (sg13g2_stdcell release notes, Rev0.1.0). A buffer's edge is steep at first and has a long tail after 80%, which slows the grid points where the input and output edges overlap. A straight ramp with the same 20 to 80% time read sg13g2_inv_1 9 to 17% faster than the kit's typical Liberty at the middle point, and the medians of section 1 were taken with that ramp. The characteriser now drives every input, of the library and of the kit reference alike, with the buffer's own rising and falling edges, recorded from its extracted netlist at each corner and written into each Liberty file. How the edges are taken, and the kit reference's median errors under each edge that was tried, are given in Characterisation, section 1.

3 Leakage
=========

The characteriser's leakage is VDD times the supply current in each input state. The kit's figures also count the power that an input held high delivers through the gate. In a probe run in a scratch clone of commit accaecc, sg13g2_inv_1 with A high read 54 pW from the supply alone and 78.5 pW with the input's share, against 82.5 pW in the kit's typical Liberty. The shipped leakage comparison therefore reads the ogsparse cells low by about this share.
