# ogsp_pg_1

Bit generate and propagate, active low. The cell is 4.80 um wide and 3.78 um high on CoreSite, an area of 18.1440 um2. Its rails and pins are on Metal1.

![ogsp_pg_1 layout](ogsp_pg_1.png)

## 1 Function

The outputs are given by the expressions in the following table.

| Output | Function |
|---|---|
| G_N | A_N \| B_N |
| P_N | A_N & B_N |

## 2 Pins

The pins and their capacitance at the typical corner are listed in the following table.

| Pin | Direction | Capacitance (fF) |
|---|---|---|
| G_N | output | |
| P_N | output | |
| A_N | input | 5.52 |
| B_N | input | 5.93 |
| VDD | supply | |
| VSS | supply | |

## 3 Key figures

The figures in the following table come from the Liberty files that `views all` characterised on the netlist written by `signoff extract`. Delays are the worst arc at 329.4 ps input slew and 64.8 fF load. Leakage is the mean over all input states.

| Corner | Worst rise delay (ps) | Worst fall delay (ps) | Leakage (pW) |
|---|---|---|---|
| typ_1p20V_25C | 336.9 | 309.3 | 223.1 |
| slow_1p08V_125C | 505.9 | 470.0 | 1316.1 |

This page is written by `tclsh ogsparse.tcl views all`.
