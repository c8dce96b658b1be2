# ogsparse

ogsparse is a cell library and a Tcl tool for the arithmetic cells of a sparse-tree adder in IHP SG13G2. The circuits follow "A 4-GHz 130-nm Address Generation Unit With 32-bit Sparse-Tree Adder Core" (sections III to V), re-sized for 1.2 V sg13_lv devices. The tool sizes each cell, draws it with a Magic Tcl script in `magic -dnull`, extracts it with parasitic resistance and capacitance, and characterises it with its own ngspice 45 runs, driving every input with the edges of the kit's sg13g2_buf_1 as the kit's own tables were made (Characterisation, section 1). The cells abut sg13g2_stdcell in 3.78 um rows on the 0.48 um CoreSite, with rails and pins on Metal1, and tie their wells and substrate under the rails as the kit's cells do.

## 1 Cells

The library holds the cells in the following table. Carries travel active low, so a pin written `G_N` is the paper's `G#`.

| Cell | Function | Size (um) |
|---|---|---|
| ogsp_pg_1 | G_N = A_N \| B_N, P_N = A_N & B_N | 4.80 x 3.78 |
| ogsp_cm2_1 | GG_N = G_N & (P_N \| GPREV_N), GP_N = P_N \| PPREV_N | 5.28 x 3.78 |
| ogsp_cm2_2 | as ogsp_cm2_1, twice the output drive | 9.60 x 3.78 |
| ogsp_fa_1 | S_N = !(A ^ B ^ CI), CO_N = !maj(A, B, CI), transmission-gate XORs and a mirror carry | 17.28 x 3.78 |
| ogsp_tgmux2_1 | X = S ? A1 : A0, transmission-gate select | 4.80 x 3.78 |

The transmission-gate cells are described in the document Transmission-gate cells. The remaining cells of the first release and the commands `cell measure`, `loop cell` and `loop block` are not built yet. Each is a row in `signoff/pending`.

A device wider than one finger's room in the row (0.96 um n, 1.24 um p) is drawn as two equal fingers that share their diffusion, and a cell with such a device draws every device as two fingers. A finger narrower than a contact's 0.30 um is widened to it at its source and drain, so fingers down to 0.15 um are drawn, and every width from 0.30 um up to 1.92 um n and 2.48 um p can be built. The CDL keeps one line per device with its total width and `ng=2`. The two-finger plans join the halves of a folded stack with short Metal2 straps inside the cell, which the LEF lists as obstructions, so every pin is still reached on Metal1. ogsp_cm2_2 has drive 2, so its tables take the kit's doubled load index, as the kit's drive-2 cells do.

## 2 Set-up and use

The tools below must be on PATH, with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`: tclsh 8.6 with tcllib, Magic, Netgen, ngspice 45, KLayout and `signoff`. The machine's own `PDK` variable is ignored, because every ngspice run is given `PDK=ihp-sg13g2`.

The main job builds every cell from source, writes its views under `build/views`, and places and routes adder16 with them:

    make

The tests run with:

    make test

Some of the tests check benches against the built views, the kit reference and the routed adder16, so in a fresh clone `make test` first runs `views all` and ORFS. That first run took 1,124 s on 8 cores (clean clone of commit 3a8f90b, empty HOME) and 2,946 s held to two cores with `taskset -c 0,1` (clean clone of commit d7c79ed). `views all` has since become much faster (293 s on 8 cores in the CI run of commit 3c6fb03, against 931.8 s in that first run; Budgets, section 2). Later runs reuse what was built, until a source of the views or of adder16 changes, and take only the tests themselves (94 s on 8 cores in the CI run of commit d397bbe).

`.ci/run` does both, runs the sign-off and prints `signoff/pending`. Single cells are built with

    tclsh ogsparse.tcl cell build cm2_1 -wn 0.74 -wp 1.12 -l 0.13

which writes the sized CDL, layout, extracted netlist and LEF into `build/runs/<cell>/<key>/`. The key is a hash of the sizes, of the extraction setting and of every source that shapes the layout. `-wn` and `-wp` scale the n- and p-device widths from the cell's library sizing, and `-l` sets the channel length of sidepath devices. A cell without sidepath devices refuses any other `-l` than its library length. `tclsh ogsparse.tcl views install` copies the built views over the committed ones in `views/`.

`make views` builds the views alone, and `make adder16` runs ORFS on the committed adder16 netlist into `build/orfs`. ORFS must be installed with its ihp-sg13g2 platform, in `FLOW_HOME` (`/opt/orfs/flow` by default), and OpenROAD, OpenSTA (`sta`) and Icarus Verilog must be on PATH.

The kind of extraction is one setting, `parasitics` in `signoff/parasitics.toml`, which both sign-off configurations include and `cell build` reads. It is `"rc"`. The choice is recorded in Kit reference, section 1.

`views all` prints a line as each characterisation job finishes. It also characterises twelve kit cells (listed in `signoff/kitref.toml`) in the same pool of workers, from the netlists that `signoff extract` writes from the kit's layouts, and writes their Liberty to `build/kitref/lib`. These kit cells never enter `views/`. `make comparison` then writes the Kit comparison (`doc/kit_comparison.rst`), which sets every ogsp cell beside its kit equivalent, and ogsp_fa_1 beside the five kit gates that stand in for it in adder16, once against the kit's shipped Liberty and once like for like.

## 3 adder16

adder16 adds three 16-bit operands modulo 2^16 in two clock phases. Operands pass negative-level input latches while CLK is low and a row of full adders compresses them to S_N and CO_N. A row of the kit's positive-level latches (sg13g2_dlhq_1) holds them while the adder core evaluates with CLK high, and negative-level latches hold the sum. The core is a sparse tree of ogsp_pg_1 and ogsp_cm2 cells that gives every fourth carry, conditional sums for each 4-bit group and a select for each group.

`blocks/adder16/adder16.tcl` writes the netlist (`blocks/adder16/adder16.v`, committed) from the tree, for any width that is a multiple of 4 from 8 to 32 (`-width 32` gives adder32). One table in the generator gives the cell of each role. Roles whose library cell is not built yet take kit stand-ins, each a row in `signoff/pending`. ORFS places and routes the netlist with the library's LEF, Liberty and GDS at the slow corner with a 5 ns clock, and lays its routing tracks from `tech/make_tracks.tcl`, which `tech/template.tcl` writes from the kit's technology LEF.

`tclsh blocks/adder16/simulate.tcl -netlist FILE` runs the Icarus testbench, which checks a netlist against X + Y + Z modulo 2^16 on 51 corner cases and 10,000 random operand triples from a fixed seed. The tests run it on the generated and on the routed netlist. `make core_path` writes `build/adder16/core_path.txt`, the core path delay of the routed adder16 at both corners from the positive latches' Q to the output latches' D, on its own extracted parasitics. It is checked against a sum of the Liberty delays along the path and given in FO4 delays of sg13g2_inv_1, and `tclsh benches/fo4_inv.tcl` compares that FO4 with an ngspice chain on the kit's extracted inverter.

## 4 Sign-off

`signoff` is a tool the project needs. `signoff run signoff/ogsparse.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. `signoff run signoff/kitref.toml` holds the project's characteriser to the kit's own cells, and CI runs both. `signoff/ogsparse.limits.toml` and `signoff/kitref.limits.toml` are locked and must not be edited. The sign-off's DRC runs without the antenna rules, and without the density rules on these cells, so neither is claimed for the library.

## 5 Layout

| Path | Contents |
|---|---|
| `ogsparse.tcl`, `lib/` | command line and the Tcl package |
| `lib/magic/` | drawing procedures shared by the layout scripts |
| `tech/` | template generator and the template it writes |
| `cells/<cell>/` | CDL, Magic Tcl layout script, function and sizing |
| `views/` | committed LEF, Liberty, Verilog and datasheets |
| `blocks/adder16/` | netlist generator and netlist, ORFS configuration, SDC, testbench, path and area reports |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `benches/` | ngspice decks, the held-majority bench of ogsp_fa_1 that the sign-off runs, the sizing study of ogsp_cm2_2, and the studies of the time step and the driver edge |
| `tests/` | tcltest files, `cases/`, `fixtures/` and planted `faults/` |
| `doc/` | design notes, the design review, the characterisation, the kit reference and the kit comparison |
