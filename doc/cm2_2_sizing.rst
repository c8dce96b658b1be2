===================
ogsp_cm2_2 sizing
===================

ogsp_cm2_2 has the function and pins of ogsp_cm2_1 and output inverters of twice its widths (1.48 um n and 2.24 um p, two fingers each). Its first stage is sized so that, loaded with four times its own largest input capacitance, its worst delay is no worse than that of ogsp_cm2_1 loaded the same way. The first stage is the OAI21 and the NOR2 (MN0 to MN2, MN4, MN5, MP0 to MP2, MP4, MP5), scaled from the widths of ogsp_cm2_1 (0.74 um n and 1.12 um p).

This page is written by the study script benches/cm2_2_sizing.tcl from the run "benches/cm2_2_sizing.tcl on commit e5aae64, rc extraction, 8 cores". Each scale was drawn, extracted by the tool's own build with the library's extraction setting, and characterised by the project's own decks with a 50 ps input ramp (20 to 80%). The input capacitance was measured first, at the typical corner, and every output was then loaded with four times the largest input capacitance.

1 Results
=========

The worst delay of each scale at both corners is listed in the following table, beside ogsp_cm2_1 under the same rule.

.. list-table::
   :header-rows: 1

   * - Corner
     - First-stage scale
     - Width (um)
     - Largest input capacitance (fF)
     - Load (fF)
     - Worst delay (ps)
     - ogsp_cm2_1 (ps)
   * - typ_1p20V_25C
     - ogsp_cm2_1
     - 5.28
     - 8.13
     - 32.51
     - 209.8
     - 209.8
   * - typ_1p20V_25C
     - 1.0
     - 9.60
     - 10.53
     - 42.14
     - 216.9
     - 209.8
   * - typ_1p20V_25C
     - 1.25
     - 9.60
     - 11.94
     - 47.74
     - 208.7
     - 209.8
   * - typ_1p20V_25C
     - 1.5
     - 9.60
     - 13.29
     - 53.18
     - 203.9
     - 209.8
   * - typ_1p20V_25C
     - 1.75
     - 9.60
     - 14.70
     - 58.79
     - 203.0
     - 209.8
   * - typ_1p20V_25C
     - 2.0
     - 9.60
     - 16.06
     - 64.22
     - 203.2
     - 209.8
   * - slow_1p08V_125C
     - ogsp_cm2_1
     - 5.28
     - 7.78
     - 32.51
     - 324.9
     - 324.9
   * - slow_1p08V_125C
     - 1.0
     - 9.60
     - 10.19
     - 42.14
     - 332.1
     - 324.9
   * - slow_1p08V_125C
     - 1.25
     - 9.60
     - 11.50
     - 47.74
     - 319.5
     - 324.9
   * - slow_1p08V_125C
     - 1.5
     - 9.60
     - 12.78
     - 53.18
     - 312.5
     - 324.9
   * - slow_1p08V_125C
     - 1.75
     - 9.60
     - 14.09
     - 58.79
     - 311.8
     - 324.9
   * - slow_1p08V_125C
     - 2.0
     - 9.60
     - 15.37
     - 64.22
     - 312.9
     - 324.9

2 Choice
========

The least scale that meets the rule at both corners is 1.25, which gives first-stage widths of 0.93 um n and 1.40 um p. These are the widths of the hand-written CDL of ogsp_cm2_2.
