# ogsp_fa_1

Full adder, transmission-gate XOR, active-low sum and carry. The cell is 17.28 um wide and 3.78 um high on CoreSite, an area of 65.3184 um2. Its rails and pins are on Metal1.

![ogsp_fa_1 layout](ogsp_fa_1.png)

## 1 Function

The outputs are given by the expressions in the following table.

| Output | Function |
|---|---|
| S_N | !(A ^ B ^ CI) |
| CO_N | !((A & B) \| (A & CI) \| (B & CI)) |

## 2 Pins

The pins and their capacitance at the typical corner are listed in the following table.

| Pin | Direction | Capacitance (fF) |
|---|---|---|
| CO_N | output | |
| S_N | output | |
| A | input | 4.66 |
| B | input | 5.02 |
| CI | input | 5.01 |
| VDD | supply | |
| VSS | supply | |

## 3 Key figures

The figures in the following table come from the Liberty files that `views all` characterised on the netlist written by `signoff extract`. Delays are the worst arc at 329.4 ps input slew and 64.8 fF load. Leakage is the mean over all input states.

| Corner | Worst rise delay (ps) | Worst fall delay (ps) | Leakage (pW) |
|---|---|---|---|
| typ_1p20V_25C | 603.3 | 589.9 | 669.2 |
| slow_1p08V_125C | 919.7 | 905.5 | 3832.4 |

This page is written by `tclsh ogsparse.tcl views all`.
