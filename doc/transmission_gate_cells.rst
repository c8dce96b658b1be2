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

The full adder gives S_N = !(A ^ B ^ CI) and CO_N = !maj(A, B, CI), the active-low pair that ogsp_pg_1 takes as A_N and B_N. It is built from two input inverters and three mux regions, each the circuit of ogsp_tgmux2_1, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Region
     - Select
     - Data passed
     - Internal node (mix) and output
   * - Half sum
     - A
     - !B while A is high, B while A is low
     - half = A ^ B, output half_n
   * - Carry
     - half_n
     - B while half_n is high, CI while it is low
     - carry = maj(A, B, CI), output CO_N
   * - Sum
     - half_n
     - CI while half_n is high, !CI while it is low
     - sum = A ^ B ^ CI, output S_N

The regions sit side by side in one row, each drawn as ogsp_tgmux2_1 with its own Metal2 straps. The nets between regions (b_n, ci_n and half_n) run on Metal2 at the heights of tracks 4 and 5, which no region strap uses. The cell has 40 devices and is 16.80 x 3.78 um, wider than the five kit gates that it replaces in adder16 (54.4 um2 in all). The layout draws one finger per device and builds only near its library sizing (a row in ``signoff/pending``). A layout of the 28-device form, with the three transmission-gate pairs sharing their inverters, was tried first and could not be wired, because every pair leaves its two data nets crossing and the compact row had no room for the Metal2 that three pairs need.

3 Characterisation
==================

The XOR and select paths are non-unate. For each such arc the characteriser finds the slowest side state of each sense at the middle grid point, and writes one timing group and one internal_power group per sense with a ``when`` that allows exactly the side states of that sense, followed by a group without ``when`` that holds the slowest side state of all. The sum of ogsp_fa_1 from A is therefore positive when ``!B&CI|B&!CI`` and negative when ``!B&!CI|B&CI``, as the kit's own sg13g2_xor2_1 is split by ``B`` and ``!B``.

A cell may name internal nodes with their functions of the inputs (``nodes`` in its ``cell.tcl``). ogsp_tgmux2_1 names mix, and ogsp_fa_1 names half, sum and carry. Each named node must sit within 2% of VDD of the rail that its function gives in every leakage state, and at the start and end of every transient, so a node that floats, loses a threshold drop through a single pass device, or has not settled when the energy window closes stops the characterisation or lengthens the window. A named node that is not a net of the extracted netlist stops the run before any deck is written.

The energy of one transmission-gate arc was checked against C x VDD^2. ``benches/tgmux2_1_energy.sp`` ramps A1 with S high over the slowest slew into 0.3 pF on X, on the netlist that ``signoff extract`` writes, and the test ``bench-4`` of ``tests/compare.test`` compares it with the typical Liberty. In ``make test`` on the sources of commit 6e3837f (and again on 1ada407) the supply gave 442.98 fJ against C x VDD^2 of 432.00 fJ, and the remaining internal energy of 10.97 fJ agreed with the Liberty's rise_power of 10.98 fJ.

4 Figures
=========

The key figures of each cell are in its datasheet under ``views/doc``, and the comparison with the kit, shipped and like for like, is in the kit comparison document.
