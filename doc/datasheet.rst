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

The levels and references are placed by python/domgain/allocation.py from
the leakage bench's tables at ff and 85 C, so that every level reaches its bound
at the same time, and R01 sits at the sensing floor. The generated include
cells/allocation.spice holds the side lengths of the square MIM segments and
reference dividers that draw them. The targets below are fractions of VDD in
the read state, after the WWL fall.

.. list-table::
   :header-rows: 1

   * - Level
     - L0
     - R01
     - L1
     - R12
     - L2
     - R23
     - L3
   * - Target, fraction of VDD
     - 0
     - 0.4606
     - 0.5705
     - 0.6205
     - 0.7615
     - 0.8115
     - 0.9806
   * - Written at tt, mV
     - 9
     - 575
     - 706
     - 765
     - 935
     - 997
     - 1204

The written levels come from the pattern bench at tt. With the allocation's
hold model on the same tables, every level stays inside its bounds for
1290 us, against 710 us for levels spaced evenly from the sensing floor to VDD.
Both hold figures come from the generator's own model of the leakage tables and
not from a transient run. The drawn sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Side (um)
   * - level segment A
     - 11.020
   * - level segment B
     - 6.215
   * - R01 divider
     - 4.690
   * - R12 divider
     - 7.080
   * - R23 divider
     - 1.805

The figures below are drawn by `make plots` (python/domgain/plots.py) from the
committed leakage tables and the allocation.

.. figure:: leakage.png

   Current leaving the storage node of one cell at ff, 85 C and 1.32 V, from
   the leakage bench on the schematic.

.. figure:: allocation.png

   Allocated levels and references beside even spacing from the sensing floor.

The levels are set by capacitor ratios, so they scale with VDD. The leakage
bench (Design review, section 2) gives a largest drift of any level of
7.7 mV falling and 13.7 mV rising in 30 us at ff, 85 C and 1.32 V with RSL at
VDD.

5 Results
=========

The table below gives every row of the specification. All figures come from
the schematic and were made by `signoff run signoff/domgain.toml` on
22 December 2026. The read margin is the smallest distance in storage-node
volts between a cell and its reference, on the side of the written level.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Conditions
   * - pattern_typical, cells read wrong
     - 0
     - 0 of 64 reads, margin 50.8 mV
     - tt
   * - pattern_corners, cells read wrong
     - 0
     - 0 at each corner, margins 48.0 (ss), 43.3 (ff), 48.2 (sf), 41.0 mV (fs)
     - ss, ff, sf, fs
   * - retention_30us, levels read wrong
     - 0
     - 0 at 1.08 V, margin 38.7 mV; 0 at 1.32 V, margin 43.5 mV
     - ff, 85 C
   * - retention_60us (stretch)
     - 0
     - 0 at 1.08 V and at 1.32 V
     - ff, 85 C
   * - mismatch_read, levels read wrong
     - 0
     - 1 in each of 2 of 40 samples (not met)
     - ss, 40 samples
   * - sa_offset_r01, r12, r23, sigma
     - 12 mV
     - 5.63, 1.43 and 4.76 mV
     - ss, 40 samples
   * - read_cycle
     - 12 ns
     - 11.64 ns
     - ss
   * - write_cycle
     - 12 ns
     - 6.36 ns or less
     - ss
   * - power, all rails
     - 40 uW
     - 124.1 uW (not met)
     - tt, 20 MHz
   * - read_0v96 (stretch)
     - 0
     - 0, margin 42.5 mV
     - tt, 0.96 V

.. figure:: pattern.png

   Storage nodes of rows 0 to 3 and of the reference cells through the pattern
   at tt, from the same run, drawn by `make plots`. In the hold RSL is at VDD
   and lifts every stored node above its read-state level.

The same runs also measure some of the design budgets. The shortest gap
between a precharge strobe and its share strobe is 164 ps (ff), and the RSL rise during a compare differs by at most 6.3 mV between the other
columns at L3 and at L0 (levels bench, ss samples). The shortest time from a
rising sense output to the end of its compare is 706 ps at ss in the pattern,
and 464 and 508 ps in the two failing mismatch samples, where the compare of L3
against R23 settles too late for the edge that registers it. The RT is to be
sized again from that compare.

6 Power
=======

The power row is measured by the power bench at tt with the logic as
sg13g2_stdcell cells at transistor level, over seven back-to-back write and read
pairs at 20 MHz. The split by rail is listed below. The total misses the 40 uW
limit and the 35 uW design budget.

.. list-table::
   :header-rows: 1

   * - Rail
     - Power (uW)
   * - column, VDD (drivers, generators, read chain, control buffers)
     - 53.0
   * - logic, VDD
     - 33.4
   * - boost rail VHV (write word-line level shifters)
     - 37.7
   * - total
     - 124.1

The level shifters take 3.8 pJ from VHV for each write and read pair, four
times the energy of their load. The logic, clocked at 60 MHz, takes twice its
budget of 16 uW, so a self-timed phase chain clocked once per access is the next
step for the logic.

7 Open items
============

The rows that are not met and the parts of the specification that are not built
yet are listed in signoff/pending with their reasons. The margin-mode edge
search (the middle reference forced from vref_force, and the single compare
returned on CMP) exists only as a first cut in the sequencer and is not
characterised, so its procedure is not given here yet.
