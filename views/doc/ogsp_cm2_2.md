# ogsp_cm2_2

Carry merge of active-low generate and propagate, double drive. The cell is 9.60 um wide and 3.78 um high on CoreSite, an area of 36.2880 um2. Its rails and pins are on Metal1.

![ogsp_cm2_2 layout](ogsp_cm2_2.png)

## 1 Function

The outputs are given by the expressions in the following table.

| Output | Function |
|---|---|
| GG_N | G_N & (P_N \| GPREV_N) |
| GP_N | P_N \| PPREV_N |

## 2 Pins

The pins and their capacitance at the typical corner are listed in the following table.

| Pin | Direction | Capacitance (fF) |
|---|---|---|
| GG_N | output | |
| GP_N | output | |
| G_N | input | 4.82 |
| P_N | input | 8.10 |
| GPREV_N | input | 4.08 |
| PPREV_N | input | 4.30 |
| VDD | supply | |
| VSS | supply | |

## 3 Key figures

The figures in the following table come from the Liberty files that `views all` characterised on the netlist written by `signoff extract`. Delays are the worst arc at 329.4 ps input slew and 129.6 fF load. Leakage is the mean over all input states.

| Corner | Worst rise delay (ps) | Worst fall delay (ps) | Leakage (pW) |
|---|---|---|---|
| typ_1p20V_25C | 381.9 | 368.6 | 377.9 |
| slow_1p08V_125C | 570.1 | 548.0 | 2137.3 |

This page is written by `tclsh ogsparse.tcl views all`.
