.. ===========================================================================
.. datasheet.rst   domgain column datasheet
.. ===========================================================================

==========================================
domgain 2-bit gain-cell eDRAM column
==========================================

1 Description
=============

domgain stores two bits in each 3T gain cell of IHP SG13G2. A cell has a write
transistor (sg13_hv_nmos, 0.4 x 0.5 um), a storage transistor (sg13_lv_nmos,
1.0 x 0.5 um) whose gate is the storage node SN, a read transistor
(sg13_lv_nmos, 1.0 x 0.13 um), and a 32 fF MIM storage capacitor from SN to VSS.
The storage transistor's source is the row's read source line RSL, which is held
at VDD while the row is idle and at VSS while the row is written or read. With
RSL at VDD the storage transistor's channel is off and its gate tunnelling
stops, which is what lets a level survive 30 us at 85 C.

A column holds 16 data rows and 3 reference rows. Four levels are written by
charge sharing between the cell segment of the write bitline and two drawn MIM
segments. A read compares the cell against reference cells of the same design
on a folded bitline pair, first against R12 and then against R23 or R01, with a
current-race latch. The reference cells are rewritten at the start of every
read. The levels and references come from the project's level allocation, which
places them so that every level reaches its bound at the same time under the
worst-case leakage measured at ff and 85 C.

Every figure in this datasheet comes from the schematic, with estimated wire
loads and the other fifteen columns of a 16x16 macro as loads on the row lines.
No layout is drawn yet.

2 Pins
======

The column subcircuit (cells/column.spice) has the ports listed below. All
controls come from the sequencer and enter the column through kit buffers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sel0 to sel15
     - in
     - static one-hot row select, decoded from the latched address
   * - wwl_en, wwlr_en
     - in
     - data-row and reference-row write word-line strobes
   * - rwl_en, refsel0 to refsel2
     - in
     - read word-line strobe, static reference select (R01, R12, R23)
   * - rsl_en_n
     - in
     - read source line strobe, low for the whole access
   * - t1 to t3, pch_w, share_w
     - in
     - thermometer code, precharge and share of the level generator
   * - pch_r, share_r, force
     - in
     - precharge and share of the reference generator, margin-mode force
   * - pch_b, sae
     - in
     - bitline and latch precharge, sense enable
   * - vref_force
     - analog in
     - middle reference level in margin mode
   * - sa_out
     - out
     - compare result, high when the cell is above the reference
   * - wwl, wwlr, rwl, rwlr, rsl
     - out
     - row lines, brought out so that a bench can load them with the other
       fifteen columns
   * - vdd, vhv, vss
     - supply
     - 1.20 V (1.08 to 1.32 V), boost rail 2.70 V (2.43 to 2.97 V), ground

The sequencer (rtl/sequencer.sv, module domgain_sequencer) has the ports below,
besides the column controls.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - three times the access rate, both edges used
   * - RST_N
     - in
     - asynchronous reset, active low
   * - REQ, WE
     - in
     - access request and write enable, sampled at the rising edge that starts
       an access
   * - ADDR[3:0], WDATA[1:0], MARGIN
     - in
     - row, write data and margin mode
   * - RDATA[1:0], VALID
     - out
     - read data, valid after the rising edge that closes phase 5; VALID is high
       for the following cycle
   * - CMP
     - out
     - raw compare of a margin read
   * - SA_OUT
     - in
     - sense amplifier output, through the column's output buffer

3 Operation
===========

An access takes three CLK cycles, six half-cycle phases, and phase 0 is the
first CLK-high half. REQ, WE, ADDR, WDATA and MARGIN must be set up before the
rising edge that starts an access and held until the falling edge that ends
phase 0, because the input latches are transparent in phase 0. Back-to-back
accesses are allowed. The phases are listed below.

.. list-table::
   :header-rows: 1

   * - Phase
     - Write
     - Read
   * - 0
     - inputs latched, RSL falls, segments precharged to the code
     - RSL falls, bitlines and latch precharged, dummies reset, reference
       dividers precharged, reference WWL rises
   * - 1
     - WWL rises, SN takes the cell segment's precharge level
     - dividers shared, reference SNs settle
   * - 2
     - precharge off, then share on
     - reference WWL falls, precharge released
   * - 3
     - share held, SN settles to the level
     - compare against R12, bit 1 registered at the closing edge
   * - 4
     - WWL falls with WBL held
     - bitlines and latch precharged again
   * - 5
     - share released, WBL returns to 0 V, RSL rises
     - compare against R23 after a 1 or R01 after a 0, bit 0 registered, RSL
       rises

The data-row WWL rises in phase 1, not in phase 0, so that the row select has
settled from the latched address before any word line moves. An unresolved
compare does not keep the previous bit, because the output latch is cleared in
every precharge. The latch footer forces a decision, so an unresolved compare
reads as a fresh bit and not as an error code.

4 Levels and references
=======================

RESULTS_LEVELS

5 Results
=========

RESULTS_TABLE

6 Power
=======

RESULTS_POWER

7 Open items
============

The rows that are not met and the parts of the specification that are not built
yet are listed in signoff/pending with their reasons. The margin-mode edge
search (the middle reference forced from vref_force, and the single compare
returned on CMP) exists only as a first cut in the sequencer and is not
characterised, so its procedure is not given here yet.
