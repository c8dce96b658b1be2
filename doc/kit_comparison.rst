==============
Kit comparison
==============

The ogsparse cells are set here against the sg13g2_stdcell cells that do the same logic. A kit equivalent of two cells counts both areas, both leakages and both energies, and the slower of the two sets its delay. Where the input edge of the worst arc switches only one of the two kit cells' outputs, as in ogsp_pg_1, ogsp_cm2_1 and ogsp_cm2_2, the kit figure still adds both cells' energies, so that energy ratio does not compare the same input edge. ogsp_fa_1 is set against the kit gates that stand in for it in adder16, with path delays through gates in series. Every figure of the kit is given twice. The shipped figures come from the kit's own Liberty, and the like-for-like figures from the Liberty that the project's characteriser writes for the kit cells, with the same decks and extraction as the ogsparse cells. A ratio is the ogsparse figure over the kit figure, so a ratio below 1 favours ogsparse.

This document is written by the generator doc/kit_comparison.tcl from the run "views all at commit 6db73db on 8 cores".

1 Equivalents
=============

The kit equivalent of each cell is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - Kit equivalent
   * - ogsp_pg_1
     - sg13g2_or2_1 and sg13g2_and2_1
   * - ogsp_cm2_1
     - sg13g2_a21o_1 and sg13g2_and2_1
   * - ogsp_cm2_2
     - sg13g2_a21o_2 and sg13g2_and2_2
   * - ogsp_tgmux2_1
     - sg13g2_mux2_1
   * - ogsp_fa_1
     - sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_and2_1 (section 5)

2 Figures
=========

Every timing figure is read at an input slew of 0.3294 ns and a load of 0.0648 pF, with bilinear interpolation between the grid points, because the drive-2 cells have load indices of their own. A table whose indices do not span this point stops the comparison. The figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Figure
     - Unit
     - Definition
   * - Area
     - um2
     - Cell area from the Liberty
   * - Worst delay
     - ns
     - Largest cell_rise or cell_fall over every timing group of the cell, with or without a when condition
   * - Mean leakage
     - pW
     - cell_leakage_power, the mean over the input states
   * - Energy of the worst arc
     - fJ
     - rise_power plus fall_power of the internal_power group that matches the timing group of the worst delay, by related pin and condition

3 Corner typ_1p20V_25C
======================

The figures at typ_1p20V_25C are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 14 10 16 12

   * - Cell
     - Figure
     - ogsparse
     - Kit, shipped
     - Ratio
     - Kit, like for like
     - Ratio
   * - ogsp_pg_1
     - Area (um2)
     - 18.14
     - 18.14
     - 1.00
     - 18.14
     - 1.00
   * - ogsp_pg_1
     - Worst delay (ns)
     - 0.3369
     - 0.3420
     - 0.99
     - 0.3366
     - 1.00
   * - ogsp_pg_1
     - Mean leakage (pW)
     - 223.1
     - 252.5
     - 0.88
     - 198.3
     - 1.13
   * - ogsp_pg_1
     - Energy of the worst arc (fJ)
     - 15.66
     - 26.37
     - 0.59
     - 25.74
     - 0.61
   * - ogsp_cm2_1
     - Area (um2)
     - 19.96
     - 21.77
     - 0.92
     - 21.77
     - 0.92
   * - ogsp_cm2_1
     - Worst delay (ns)
     - 0.3599
     - 0.3690
     - 0.98
     - 0.3639
     - 0.99
   * - ogsp_cm2_1
     - Mean leakage (pW)
     - 234.3
     - 295.9
     - 0.79
     - 227.9
     - 1.03
   * - ogsp_cm2_1
     - Energy of the worst arc (fJ)
     - 17.30
     - 29.67
     - 0.58
     - 28.65
     - 0.60
   * - ogsp_cm2_2
     - Area (um2)
     - 36.29
     - 25.40
     - 1.43
     - 25.40
     - 1.43
   * - ogsp_cm2_2
     - Worst delay (ns)
     - 0.2944
     - 0.3261
     - 0.90
     - 0.3037
     - 0.97
   * - ogsp_cm2_2
     - Mean leakage (pW)
     - 377.9
     - 434.6
     - 0.87
     - 351.1
     - 1.08
   * - ogsp_cm2_2
     - Energy of the worst arc (fJ)
     - 24.33
     - 43.45
     - 0.56
     - 39.31
     - 0.62
   * - ogsp_tgmux2_1
     - Area (um2)
     - 18.14
     - 18.14
     - 1.00
     - 18.14
     - 1.00
   * - ogsp_tgmux2_1
     - Worst delay (ns)
     - 0.3967
     - 0.3844
     - 1.03
     - 0.3947
     - 1.01
   * - ogsp_tgmux2_1
     - Mean leakage (pW)
     - 191.9
     - 246.3
     - 0.78
     - 186.0
     - 1.03
   * - ogsp_tgmux2_1
     - Energy of the worst arc (fJ)
     - 18.73
     - 19.22
     - 0.97
     - 28.23
     - 0.66

4 Corner slow_1p08V_125C
========================

The figures at slow_1p08V_125C are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 14 10 16 12

   * - Cell
     - Figure
     - ogsparse
     - Kit, shipped
     - Ratio
     - Kit, like for like
     - Ratio
   * - ogsp_pg_1
     - Area (um2)
     - 18.14
     - 18.14
     - 1.00
     - 18.14
     - 1.00
   * - ogsp_pg_1
     - Worst delay (ns)
     - 0.5059
     - 0.5158
     - 0.98
     - 0.5059
     - 1.00
   * - ogsp_pg_1
     - Mean leakage (pW)
     - 1316.1
     - 1158.1
     - 1.14
     - 1138.5
     - 1.16
   * - ogsp_pg_1
     - Energy of the worst arc (fJ)
     - 12.35
     - 22.21
     - 0.56
     - 20.19
     - 0.61
   * - ogsp_cm2_1
     - Area (um2)
     - 19.96
     - 21.77
     - 0.92
     - 21.77
     - 0.92
   * - ogsp_cm2_1
     - Worst delay (ns)
     - 0.5376
     - 0.5506
     - 0.98
     - 0.5393
     - 1.00
   * - ogsp_cm2_1
     - Mean leakage (pW)
     - 1396.7
     - 1285.5
     - 1.09
     - 1262.9
     - 1.11
   * - ogsp_cm2_1
     - Energy of the worst arc (fJ)
     - 13.96
     - 24.83
     - 0.56
     - 23.55
     - 0.59
   * - ogsp_cm2_2
     - Area (um2)
     - 36.29
     - 25.40
     - 1.43
     - 25.40
     - 1.43
   * - ogsp_cm2_2
     - Worst delay (ns)
     - 0.4281
     - 0.4752
     - 0.90
     - 0.4438
     - 0.96
   * - ogsp_cm2_2
     - Mean leakage (pW)
     - 2137.3
     - 1956.7
     - 1.09
     - 1927.1
     - 1.11
   * - ogsp_cm2_2
     - Energy of the worst arc (fJ)
     - 20.97
     - 37.31
     - 0.56
     - 33.86
     - 0.62
   * - ogsp_tgmux2_1
     - Area (um2)
     - 18.14
     - 18.14
     - 1.00
     - 18.14
     - 1.00
   * - ogsp_tgmux2_1
     - Worst delay (ns)
     - 0.5883
     - 0.5933
     - 0.99
     - 0.6098
     - 0.96
   * - ogsp_tgmux2_1
     - Mean leakage (pW)
     - 1249.4
     - 1057.0
     - 1.18
     - 1037.3
     - 1.20
   * - ogsp_tgmux2_1
     - Energy of the worst arc (fJ)
     - 15.04
     - 15.71
     - 0.96
     - 22.52
     - 0.67

5 ogsp_fa_1 and its stand-in
============================

In adder16, ogsp_fa_1 takes the place of the kit gates in the following table, which are joined by the nets named there.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Gate
     - Inputs (pin = net)
     - Output (pin = net)
   * - sg13g2_xor2_1
     - A = A, B = B
     - X = half
   * - sg13g2_xnor2_1
     - A = half, B = CI
     - Y = S_N
   * - sg13g2_nand2_1
     - A = A, B = B
     - Y = both_n
   * - sg13g2_o21ai_1
     - A1 = A, A2 = B, B1 = CI
     - Y = either_n
   * - sg13g2_and2_1
     - A = both_n, B = either_n
     - X = CO_N

Two gates lie in series on the way to each output of the stand-in, so taking the slower gate, as for the other equivalents, would understate its delay. The delay of the stand-in to an output is the worst over the paths in the following table instead.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Path
   * - S_N
     - sg13g2_xor2_1 (any input), then sg13g2_xnor2_1 pin A
   * - S_N
     - sg13g2_xnor2_1 pin B
   * - CO_N
     - sg13g2_nand2_1 (any input), then sg13g2_and2_1 pin A
   * - CO_N
     - sg13g2_o21ai_1 (any input), then sg13g2_and2_1 pin B

A path delay is the sum of its stage delays. The first stage takes the input slew of 0.3294 ns on any of its inputs. Each later stage takes the output transition of the stage before it, and only its arcs from the pin that the path enters are read. Each stage is loaded by the capacitance of the pin that the path enters next, from the same Liberty, and the last stage by 0.0648 pF, with no wire load. At each stage the worse of cell_rise and cell_fall over its timing groups sets the delay, and the larger of rise_transition and fall_transition is passed on, even where they come from different arcs. Edges are not followed through the path, so a path delay can exceed the delay of any one edge through the gates. The area and mean leakage of the stand-in are the sums over its gates, and the ogsparse delay to an output is the worst arc of ogsp_fa_1 into that output.

The figures of ogsp_fa_1 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 14 10 16 12

   * - Corner
     - Figure
     - ogsparse
     - Kit, shipped
     - Ratio
     - Kit, like for like
     - Ratio
   * - typ_1p20V_25C
     - Area (um2)
     - 65.32
     - 54.43
     - 1.20
     - 54.43
     - 1.20
   * - typ_1p20V_25C
     - Mean leakage (pW)
     - 669.2
     - 725.1
     - 0.92
     - 503.2
     - 1.33
   * - typ_1p20V_25C
     - Worst delay to S_N (ns)
     - 0.6033
     - 0.6583
     - 0.92
     - 0.6511
     - 0.93
   * - typ_1p20V_25C
     - Worst delay to CO_N (ns)
     - 0.4949
     - 0.4443
     - 1.11
     - 0.4435
     - 1.12
   * - slow_1p08V_125C
     - Area (um2)
     - 65.32
     - 54.43
     - 1.20
     - 54.43
     - 1.20
   * - slow_1p08V_125C
     - Mean leakage (pW)
     - 3832.4
     - 3163.8
     - 1.21
     - 3098.2
     - 1.24
   * - slow_1p08V_125C
     - Worst delay to S_N (ns)
     - 0.9197
     - 0.9943
     - 0.93
     - 0.9859
     - 0.93
   * - slow_1p08V_125C
     - Worst delay to CO_N (ns)
     - 0.7378
     - 0.6648
     - 1.11
     - 0.6540
     - 1.13

The arc of ogsp_fa_1, and the stages of the stand-in's path, that set each delay are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 8 20 29 29

   * - Corner
     - Output
     - ogsparse
     - Kit, shipped
     - Kit, like for like
   * - typ_1p20V_25C
     - S_N
     - B to S_N when !A&CI|A&!CI, rise
     - sg13g2_xor2_1 A to X when !B, rise, then sg13g2_xnor2_1 A to Y, rise
     - sg13g2_xor2_1 A to X when !B, rise, then sg13g2_xnor2_1 A to Y when !B, rise
   * - typ_1p20V_25C
     - CO_N
     - B to CO_N, rise
     - sg13g2_o21ai_1 A1 to Y, rise, then sg13g2_and2_1 B to X, rise
     - sg13g2_o21ai_1 A2 to Y, rise, then sg13g2_and2_1 B to X, rise
   * - slow_1p08V_125C
     - S_N
     - B to S_N when !A&CI|A&!CI, rise
     - sg13g2_xor2_1 A to X when !B, rise, then sg13g2_xnor2_1 A to Y, rise
     - sg13g2_xor2_1 A to X when !B, rise, then sg13g2_xnor2_1 A to Y when !B, rise
   * - slow_1p08V_125C
     - CO_N
     - B to CO_N, fall
     - sg13g2_o21ai_1 A1 to Y, rise, then sg13g2_and2_1 B to X, rise
     - sg13g2_o21ai_1 A1 to Y, rise, then sg13g2_and2_1 B to X, rise

6 Worst arcs
============

The arc that sets each worst delay, and whose energy is given, is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Cell
     - ogsparse
     - Kit, shipped
     - Kit, like for like
   * - typ_1p20V_25C
     - ogsp_pg_1
     - B_N to P_N, rise
     - sg13g2_and2_1 B to X, rise
     - sg13g2_and2_1 B to X, rise
   * - typ_1p20V_25C
     - ogsp_cm2_1
     - GPREV_N to GG_N, rise
     - sg13g2_a21o_1 A1 to X when !B1, rise
     - sg13g2_a21o_1 A1 to X, rise
   * - typ_1p20V_25C
     - ogsp_cm2_2
     - P_N to GG_N, fall
     - sg13g2_a21o_2 B1 to X when (A1 * !A2), fall
     - sg13g2_a21o_2 B1 to X, fall
   * - typ_1p20V_25C
     - ogsp_tgmux2_1
     - A0 to X, rise
     - sg13g2_mux2_1 S to X when (A0 * !A1), fall
     - sg13g2_mux2_1 S to X when A0&!A1, fall
   * - slow_1p08V_125C
     - ogsp_pg_1
     - B_N to P_N, rise
     - sg13g2_or2_1 A to X, fall
     - sg13g2_and2_1 B to X, rise
   * - slow_1p08V_125C
     - ogsp_cm2_1
     - GPREV_N to GG_N, rise
     - sg13g2_a21o_1 A2 to X when !B1, rise
     - sg13g2_a21o_1 A2 to X, rise
   * - slow_1p08V_125C
     - ogsp_cm2_2
     - GPREV_N to GG_N, rise
     - sg13g2_a21o_2 A2 to X when !B1, fall
     - sg13g2_a21o_2 A2 to X, fall
   * - slow_1p08V_125C
     - ogsp_tgmux2_1
     - A0 to X, rise
     - sg13g2_mux2_1 S to X when (A0 * !A1), fall
     - sg13g2_mux2_1 S to X when A0&!A1, fall

7 Sources
=========

The figures were read from the Liberty files in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Corner
     - Library
     - File
   * - typ_1p20V_25C
     - ogsparse
     - ``build/views/lib/ogsparse_typ_1p20V_25C.lib``
   * - typ_1p20V_25C
     - Kit, shipped
     - ``/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``
   * - typ_1p20V_25C
     - Kit, like for like
     - ``build/kitref/lib/kitref_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - ogsparse
     - ``build/views/lib/ogsparse_slow_1p08V_125C.lib``
   * - slow_1p08V_125C
     - Kit, shipped
     - ``/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib``
   * - slow_1p08V_125C
     - Kit, like for like
     - ``build/kitref/lib/kitref_slow_1p08V_125C.lib``
