==========================
Transmission-gate cells
==========================

ogsp_tgmux2_1 is the sum-select mux of adder16 and ogsp_fa_1 its 3:2 compressor, the full adder with transmission-gate XORs of section II of the reference paper. Every input pin drives transistor gates only, and every output is driven by an inverter, so the straight-ramp tables hold for a real driver and either cell can be placed beside any other. Both are single-row cells on CoreSite with their pins on Metal1.

1 ogsp_tgmux2_1
================

The mux gives X = S ? A1 : A0. Its stages are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Stage
     - Devices
     - n (um)
     - p (um)
   * - Data inverters
     - A0 to data0_n, A1 to data1_n
     - 0.52
     - 0.78
   * - Select inverter
     - S to select_n
     - 0.52
     - 0.78
   * - Transmission gates
     - data0_n while S is low, data1_n while S is high, onto mix
     - 0.52
     - 0.78
   * - Output inverter
     - mix to X
     - 0.74
     - 1.12

Each gate column of the row holds the NMOS of one transmission gate and the PMOS of the other, so that both devices of a column share one gate net. The two data nets then reach the pass columns in opposite rows and are joined by four short Metal2 straps, which the LEF lists as obstructions. The cell is 4.80 x 3.78 um, the size of sg13g2_mux2_1. The layout draws one finger per device, so sizings past a single finger are refused (a row in ``signoff/pending``).

2 ogsp_fa_1
============

The full adder gives S_N = !(A ^ B ^ CI) and CO_N = !maj(A, B, CI), the active-low pair that ogsp_pg_1 takes as A_N and B_N. Its sum comes from two mux regions, each the circuit of ogsp_tgmux2_1, and its carry from a static mirror gate, as listed in the following table. Two input inverters give b_n and ci_n, and the select inverter of the half-sum region gives a_n.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - Inputs
     - Function
     - Output
   * - Half sum, mux region
     - select A, data !B and B
     - half = A ^ B
     - half_n
   * - Carry, mirror gate
     - a_n, b_n and ci_n
     - carry = maj(A, B, CI)
     - CO_N, through an inverter
   * - Sum, mux region
     - select half_n, data CI and !CI
     - sum = A ^ B ^ CI
     - S_N

The carry is a static gate, so CO_N stays at its rail through every input edge that keeps the majority. The sign-off holds it there with the project's bench ``fa_1_hold`` and its row ``fa_1_co_n_hold`` (at most 10% of VDD away from the rail). Each input rises and falls while the other two are both low and then both high, driven by transparent sg13g2_dllrq_1 latches whose D takes a 50 ps ramp, and each output drives the D pin of a closed sg13g2_dlhq_1 and 0, 2, 5 or 10 fF of wire, as in adder16. In ``signoff run signoff/ogsparse.toml`` on the sources of commit 6db73db, CO_N departed from its rail by at most 0.23% of VDD (typ_1p20V_25C, no wire). The planted fault ``fa_1_carry_mux`` draws the carry as a transmission-gate mux that passes B while half_n is high, and the same row then reads 102.8% (slow_1p08V_125C, no wire), because B reaches the mux before the select has switched.

The stages sit in one row. The mirror gate is split in two around its output inverter, which is drawn as two halves (MN13 with MP13 and MN14 with MP14) either side of CO_N. Each half of the mirror ends on a carry contact beside the gate of one inverter half, and the inverter's gate poly joins the two. b_n runs on Metal2 at the height of track 4, a_n at the height of track 3 and half_n at track 5, over the carry to the gates that take them. The parallel b_n and ci_n gates of the mirror take their inputs through the gate poly of the neighbouring inverters of the mux regions. The cell has 42 devices and is 17.28 x 3.78 um, wider than the five kit gates that it replaces in adder16 (54.4 um2 in all). The layout draws one finger per device and builds only near its library sizing (a row in ``signoff/pending``).

3 Characterisation
==================

The XOR and select paths are non-unate. For each such arc the characteriser finds the slowest side state of each sense at the middle grid point, and writes one timing group and one internal_power group per sense with a ``when`` that allows exactly the side states of that sense, followed by a group without ``when`` that holds the slowest side state of all. The sum of ogsp_fa_1 from A is therefore positive when ``!B&CI|B&!CI`` and negative when ``!B&!CI|B&CI``, as the kit's own sg13g2_xor2_1 is split by ``B`` and ``!B``. Where one input edge switches both S_N and CO_N, the internal_power groups of both outputs each hold the energy of the whole edge, so a power tool that adds them counts that energy twice.

A cell may name internal nodes with their functions of the inputs (``nodes`` in its ``cell.tcl``). ogsp_tgmux2_1 names mix, and ogsp_fa_1 names half, sum and carry. Each named node must sit within 2% of VDD of the rail that its function gives in every leakage state, and at the start and end of every transient, so a node that floats, loses a threshold drop through a single pass device, or has not settled when the energy window closes stops the characterisation or lengthens the window. A named node that is not a net of the extracted netlist stops the run before any deck is written.

The energy of one transmission-gate arc was checked against C x VDD^2. ``benches/tgmux2_1_energy.sp`` ramps A1 with S high over the slowest slew into 0.3 pF on X, on the netlist that ``signoff extract`` writes, and the test ``bench-4`` of ``tests/compare.test`` compares it with the typical Liberty. In ``make test`` on the sources of commit 6e3837f (and again on 1ada407) the supply gave 442.98 fJ against C x VDD^2 of 432.00 fJ, and the remaining internal energy of 10.97 fJ agreed with the Liberty's rise_power of 10.98 fJ.

4 Figures
=========

The key figures of each cell are in its datasheet under ``views/doc``, and the comparison with the kit, shipped and like for like, is in the kit comparison document.
