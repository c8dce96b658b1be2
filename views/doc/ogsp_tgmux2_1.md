# ogsp_tgmux2_1

Sum-select mux, transmission-gate select. The cell is 4.80 um wide and 3.78 um high on CoreSite, an area of 18.1440 um2. Its rails and pins are on Metal1.

![ogsp_tgmux2_1 layout](ogsp_tgmux2_1.png)

## 1 Function

The outputs are given by the expressions in the following table.

| Output | Function |
|---|---|
| X | (A0 & !S) \| (A1 & S) |

## 2 Pins

The pins and their capacitance at the typical corner are listed in the following table.

| Pin | Direction | Capacitance (fF) |
|---|---|---|
| X | output | |
| A0 | input | 2.88 |
| A1 | input | 2.96 |
| S | input | 4.65 |
| VDD | supply | |
| VSS | supply | |

## 3 Key figures

The figures in the following table come from the Liberty files that `views all` characterised on the netlist written by `signoff extract`. Delays are the worst arc at 329.4 ps input slew and 64.8 fF load. Leakage is the mean over all input states.

| Corner | Worst rise delay (ps) | Worst fall delay (ps) | Leakage (pW) |
|---|---|---|---|
| typ_1p20V_25C | 396.7 | 379.0 | 191.9 |
| slow_1p08V_125C | 588.3 | 567.4 | 1249.4 |

This page is written by `tclsh ogsparse.tcl views all`.
