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
(sg13_lv_nmos, 1.5 x 0.13 um), and a 32 fF MIM storage capacitor from SN to VSS.
The storage transistor's source is the row's read source line RSL, which is held
at VDD while the row is idle and pulled to VSS only while the row is written or
compared. With RSL at VDD the storage transistor's channel is off and its gate
tunnelling stops, which is what lets a level survive 30 us at 85 C.

A column holds 16 data rows and 3 reference rows. Four levels are written by
charge sharing between the cell segment of the write bitline and two drawn MIM
segments. A read compares the cell against reference cells on a folded bitline
pair, first against R12 and then against R23 or R01, with a current-race latch.
The references are shared afresh at the start of every read from dividers at
VDD into erased lines. The levels and references come from the project's level
allocation, which places them so that every level reaches its bound at the
same time under the worst-case leakage measured at ff and 85 C, with 600 reads
of one row within the 30 us hold.

An access takes one CLK period. The column's access timer makes every strobe of
a write or a read from the go edge of the sequencer, with delays of poly
resistors and MIM capacitors, and latches each compare's decision as it is made.

Every figure in this datasheet says whether it comes from the schematic or
from the drawn core extracted. The core is drawn and checked (section 9); the
other fifteen columns of a 16x16 macro are loads on the row lines.

2 Pins
======

The column subcircuit (cells/column.spice) has the ports listed below. The
controls come from the sequencer through kit cells; the strobes of the steps
are made inside the column by its access timer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sel0 to sel15
     - in
     - static one-hot row select, decoded from the latched address
   * - go
     - in
     - a rising edge starts one access
   * - write_en, margin_en
     - in
     - access mode, latched by the timer when the access starts
   * - t1 to t3
     - in
     - thermometer code of the write level
   * - vref_force
     - analog in
     - middle reference level in margin mode
   * - rest
     - out
     - high while the timer rests; falls after go and rises when the access
       has ended
   * - bit1, bit0
     - out
     - result latches of the two compares, held until the first compare of
       the next read
   * - wwl0 to wwl15, wwlr, rwl0 to rwl15, rwlr0 to rwlr2, rsl0 to rsl15, wbl
     - out
     - row lines and the write bitline, brought out so that a bench can load
       them with the other fifteen columns or hold WBL
   * - vdd_timer, vdd_ctl, vdd_wwl, vdd_rwl, vdd_rsl, vdd_level, vdd_ref,
       vdd_pre, vdd_sa
     - supply
     - VDD, 1.20 V (1.08 to 1.32 V), split by block group for the power bench;
       one net in the macro
   * - vhv_data, vhv_ref
     - supply
     - boost rail VHV, 2.70 V (2.43 to 2.97 V), of the data and reference
       word lines
   * - vss
     - supply
     - ground

The sequencer (rtl/sequencer.sv, module domgain_sequencer) has the ports below,
besides the column controls.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - one rising edge per access
   * - RST_N
     - in
     - asynchronous reset, active low, clears every output
   * - REQ, WE
     - in
     - access request and write enable, sampled at every rising edge
   * - ADDR[3:0], WDATA[1:0], MARGIN
     - in
     - row, write data and margin mode, taken with REQ
   * - RDATA[1:0], VALID
     - out
     - read data, registered at the rising edge after a read; VALID is high
       for that one cycle
   * - CMP
     - out
     - first compare of a margin read, registered like RDATA

3 Operation
===========

An access takes one CLK period. A rising CLK edge with REQ high starts an
access, whatever came before it, so a request can follow an idle stretch or
another access directly. REQ, WE, ADDR, WDATA and MARGIN must be set up before
the rising edge and held until go has risen, a gate delay after the edge, because
the input latches are open while the column rests. The access timer then runs
the steps below from the go edge, with fixed delays of poly resistors and MIM
capacitors, and leaves every strobe at rest, RSL high and the word lines low
before the next rising edge at the rated period.

.. list-table::
   :header-rows: 1

   * - Step
     - Write
     - Read
   * - 1
     - row RSL falls, segments precharged to the code, row WWL rises and
       erases SN
     - reference dividers, precharged and their lines erased at rest, are
       shared into the lines
   * - 2
     - precharge off, then share on, SN settles to the level
     - row RSL falls, the row's RWL and R12's RWL rise into the bitline
       precharge; on the drawn core RSL reaches VDD/2 only after compare 1
       has started
   * - 3
     - WWL falls with the share held
     - compare 1 in a fixed window; bit 1 is latched as the latch decides and
       R12's RWL falls
   * - 4
     - share released, WBL cleared to 0 V, RSL rises
     - bitlines and latch precharged again with the row's RWL held, R23 after
       a 1 or R01 after a 0 rises into the precharge
   * - 5
     -
     - compare 2 in a fixed window; bit 0 is latched, and at the decision
       both RWLs fall and RSL rises

The next rising edge registers bit 1 and bit 0 into RDATA with VALID. The
result latches are cleared only at the start of the first compare of the next
read, so the edge that registers them never races their clear. In margin mode
a read does compare 1 only, against the middle reference line, which is
driven from vref_force instead of its divider, and the next edge returns the
decision on CMP. The CMP edge does not yet mark the cell's level, because
of the late RSL of step 2: a margin read of an L2 cell at tt returned CMP 0
with the forced line 60 to 80 mV below the cell (failing; drawn core
extracted with the gate-level sequencer, 23 December 2026).

The reference word line is held at VHV while the column is powered, so each
reference cell's node is part of its reference line. The reference cells
(ref_cell) have the read devices and storage capacitor of a data cell and a
write transistor five times as wide, so that their nodes settle within the
share step at ss.

Power-up needs no sequence of the supplies. The word-line drivers come up with
every word line low from VDD before VHV, VHV before VDD and both together
(benches/wwl_startup.sp at sf and ff, word lines below 1 uV once both
supplies are up). With VHV up first, every data word line follows VHV until
VDD arrives (2.99 V at sf), so no data is held across a power-up.

4 Levels and references
=======================

The levels and references are placed by python/domgain/allocation.py from
the leakage bench's tables at ff and 85 C, so that every level reaches its bound
at the same time after a hold and 600 reads of one row, and R01 sits at the
sensing floor. The generated include cells/allocation.spice holds the side
lengths of the square MIM segments and reference dividers that draw them. The
targets below are fractions of VDD as the sense amplifier sees them, at the
start of the first compare of a read; `make calibrate` records these levels
from the pattern bench at tt, and `make allocation` trims the sizes by them.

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
     - 0.5708
     - 0.6208
     - 0.7666
     - 0.8166
     - 1.0000
   * - As read at tt, mV
     - 0
     - 552
     - 686
     - 744
     - 920
     - 980
     - 1195

With the allocation's hold model on the same tables and 600 reads of one row at
the read-disturb budget of 0.15 mV a read, every level stays inside its bounds
for 886 us, against 204 us for levels spaced evenly from the sensing floor to
VDD. Both hold figures come from the generator's own model of the leakage
tables and not from a transient run. The drawn sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Side (um)
   * - level segment A
     - 10.760
   * - level segment B
     - 6.195
   * - R01 divider
     - 4.740
   * - R12 divider
     - 7.140
   * - R23 divider
     - 12.010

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

The table below gives every row of the specification and the project's own
rows for the schematic column as it stood before the core was drawn (10 ns
rated period, blocks sized for estimated wire loads). All its figures come
from the schematic and were made by the CI run `bash .ci/run` of 22 December
2026 at 18:05 in a clean clone (commit 7588dc6, 33 minutes on 8 cores). The
figures of the drawn core, whose blocks were resized for the drawn wiring,
are given in section 9.1. The read
margin is the smallest distance in storage-node volts between a cell and its
reference at the start of a compare, on the side of the written level.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Conditions
   * - pattern_typical, cells read wrong
     - 0
     - 0 of 64 reads, margin 50.0 mV
     - tt
   * - pattern_corners, cells read wrong
     - 0
     - 0 at each corner, margins 42.0 (ss), 51.4 (ff), 47.9 (sf), 40.1 mV (fs)
     - ss, ff, sf, fs
   * - retention_30us, levels read wrong
     - 0
     - 0 at 1.08 V, margin 50.3 mV; 0 at 1.32 V, margin 57.9 mV
     - ff, 85 C
   * - retention_60us (stretch)
     - 0
     - 0 at 1.08 V (50.3 mV) and at 1.32 V (57.6 mV)
     - ff, 85 C
   * - mismatch_read, levels read wrong
     - 0
     - 0 in each of 40 samples, margins 40.3 to 46.5 mV
     - ss, 40 samples
   * - sa_offset_r01, r12, r23, sigma
     - 12 mV
     - 4.80, 1.36 and 2.60 mV
     - ss, 40 samples
   * - read_cycle
     - 12 ns
     - 10.5 ns (9.0 and 9.75 ns failed)
     - ss
   * - write_cycle
     - 12 ns
     - 9.75 ns (9.0 ns failed, 10.5 ns passed)
     - ss
   * - power, all rails
     - 40 uW
     - 68.2 uW (not met)
     - tt, 20 MHz
   * - read_0v96 (stretch)
     - 0
     - 0, margin 39.6 mV
     - tt, 0.96 V
   * - read_disturb (own row), reads of one row carried within 30 us
     - 600 or more
     - 1521
     - ff, 85 C, 1.32 V
   * - capture_margin (own row), CLK edge to the first change of a result latch
     - 0.5 ns or more
     - 1.52 ns (ff) to 2.97 ns (ss)
     - every corner

Each compare has a fixed window set by the access timer. In the 40 mismatch
samples at ss the slowest decision took 1.24 to 1.33 ns against windows of
2.09 to 2.23 ns, so every decision came at least 0.89 ns before its window
closed. In the pattern the slowest decision is 0.63 ns (ff) to 1.29 ns (ss)
against windows of 1.33 to 2.17 ns. The RSL rise during a compare is at most
6.4 mV with the other fifteen columns at L3 (levels bench, ss samples). The
levels were placed and the rows run with the 10 ns rated period of
section 6.

.. figure:: pattern.png

   Storage nodes of rows 0 to 3 and of the reference cells through the first
   pass of the pattern at tt, from the schematic sign-off run of section 5, drawn by
   `make plots`. At rest RSL is at VDD and lifts every stored node above its
   read-state level; the references are shared in every read and erased at
   rest.

5.1 Crossings
-------------

The corners of section 5 pair each process corner with one end of the supply
range and with its own passive corner. The ranges of the specification also
allow the crossed cases below, in which each block's shortest testbench was
run once outside CI (configuration benches/crossings.toml, target
`make crossings`).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - VHV (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - ss_hv
     - ss
     - 1.32
     - 2.43
     - -20
     - wcs
   * - ff_low
     - ff
     - 1.08
     - 2.97
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - 2.43
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 2.97
     - 85
     - wcs

The level generators, reference generators, bitline precharge, reference
cells and dummy cells work only in the column, so the levels bench stands
for them. The table below gives the main figures of the 24 runs. All come
from the schematic and were made by `make -j2 crossings` on 22 December 2026
at commit a911f95 (8.5 minutes of processor time; the longest run, levels at
ff_wcs, took 1.5 minutes). The timer figures were taken from the bench's
waveforms, since it prints none.

.. list-table::
   :header-rows: 1

   * - Testbench (blocks), figure
     - ss_hv
     - ff_low
     - ss_bcs
     - ff_wcs
   * - drivers (wwl_driver, rwl_driver, rsl_driver): WWL strobe to 90 % of
       VHV (ns)
     - 1.28
     - 1.06
     - 1.40
     - 0.99
   * - drivers: RWL strobe to 90 % of VDD (ns)
     - 0.20
     - 0.21
     - 0.31
     - 0.16
   * - drivers: RSL strobe to 10 % of VDD at the far end (ns)
     - 0.22
     - 0.24
     - 0.37
     - 0.17
   * - drivers: RSL rise over the first 0.5 ns of a compare, 15 columns at
       L3 (mV)
     - 8.5
     - 9.5
     - 7.2
     - 12.3
   * - drivers: largest voltage on an hv device (V)
     - 2.77
     - 3.27
     - 2.78
     - 3.27
   * - timer (access_timer): four reads of L3 and a margin read
     - 11, 1
     - 11, 1
     - 11, 1
     - 11, 1
   * - timer: go to rest of the longest read, 9 ns period (ns)
     - 6.95
     - 6.18
     - 8.15
     - 6.23
   * - timer: shortest precharge-to-share gap (ps)
     - 170
     - 135
     - 238
     - 106
   * - wwl_startup (wwl_driver): highest WWL once both supplies are up
     - 10 pV
     - 66 nV
     - 10 pV
     - 66 nV
   * - sense_dev (sense_amp, bl_precharge): wrong compares, reset errors,
       both outputs set
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - sense_dev: slowest settling (ns)
     - 0.89
     - 1.01
     - 1.40
     - 0.75
   * - cell_read (gc_cell): SN at 6.5 uA of read current (V)
     - 0.488
     - 0.339
     - 0.496
     - 0.331
   * - cell_read: read current at SN 1.08 V (uA)
     - 145
     - 114
     - 105
     - 148
   * - levels (column): levels read wrong, of 4
     - 0
     - 0
     - 1
     - 0
   * - levels: read margin (mV)
     - 66.9
     - 47.8
     - 38.9
     - 53.0
   * - levels: slowest decision (ns)
     - 0.79
     - 0.86
     - 1.28
     - 0.63
   * - Result
     - met
     - met
     - not met (levels)
     - met

Each figure is judged by its testbench's own meaning. The reads return the
level written, the strobes reach their rails within their steps, the timer
returns to rest before the next go, and its gaps keep the plan's budget of
100 ps. The word lines stay below 1 uV once both supplies are up, and the
sensing floor stays at or below the 0.4975 V on which the allocation is
based. The hv devices see 3.27 V at ff_low and ff_wcs, the same as at the
ff corner (drivers bench at ff, same commit), for 1.7 and 1.2 ns of the run
above 3.0 V. This is the shifter transient of domgain design failures,
section 3.3, which is still open.

The written levels and references scale with VDD. At the first compare of a
read, L1, L2 and the three references lie within 14 mV of their targets of
section 4 at every crossing. L3 is furthest from its target at ss_hv, where
it reads 1.228 V (0.930 of VDD, 92 mV low), because a VHV of 2.43 V leaves
the ss write transistor little overdrive above a 1.32 V write bitline at
-20 C. It still lies 154 mV above R23.

At ss_bcs the levels bench read L1 as 00, although every compare decided on
the correct side. The second compare, against R01, decided 1.25 ns after it
started, and bit 0's result latch in the timer closed 1.30 ns after the
start. That window is the timer's compare-2 delay element, whose poly
resistor and MIM capacitor make it 22 % shorter at bcs (1.54 ns against
1.96 ns at ss), while the sense amplifier keeps the speed of ss transistors.
These window figures come from the same levels deck run again at ss_bcs and
at ss with the timer's inner nodes saved. The decision leads given in
section 5 are taken to the rise of the bitline precharge, which comes
1.27 ns after bit 0's latch closes, so they do not show this race. The
failure, its cause and its fix are given in domgain design failures, section
7.10: bit 0's window now stays open until the access ends.

The levels bench was run once more at ss_bcs on the drawn core extracted,
with that fix and the blocks resized for the drawn wiring (`make
crossing_levels_ss_bcs`, 22 December 2026, commit 50b6bf5). It still read
wrong: three reads, with one compare of L1 against R01 deciding 1.70 ns into
a window of 1.70 ns. The compare windows are RC elements, 22 % shorter at
bcs, while the extracted sense amplifier decides 0.3 to 0.4 ns later than the
schematic one. The current core still reads wrong at ss_bcs, an L1 as L0
and an L2 as 01 (failing; crossing_ss_bcs in the pending list); the other
three crossings were not run again on the drawn core.

6 Timing
========

With the drawn core the rated period is 12 ns, the rows' limit. At ss the
compares last about 2.6 ns, the precharge between them 1.8 ns and the write
share 2.5 ns, because the extracted sense amplifier decides later and the
storage node settles more slowly through the write device than on the
schematic (domgain design failures, section 8.9). In the pattern bench at
ss with the fingers merged (`signoff sim signoff/domgain.toml pattern
--corner ss`, 23 December 2026, commit 8ee1112), a write takes 10.7 ns and a
read 10.8 ns from the rising CLK edge to rest, and all 64 reads came back
right with decisions at most 1.52 ns into windows of 2.69 ns. The cycle
search with the sequencer as cells found no period up to 12 ns at ss (signoff
run in a clean clone, 23 December 2026, commit 2407ae2): at 12.0 ns the
read of row 10's L2 came back 01, so read_cycle and write_cycle are listed
in signoff/pending.

The rest of this section describes the schematic column before the core was
drawn, whose rated period was 10 ns: the pattern passed there at every
corner and the 40 mismatch samples at ss, with the sequencer as RTL. The
cycle bench, with the sequencer as cells, searched the shortest period at ss
with three runs each: reads failed at 9.0 and 9.75 ns and passed at 10.5 ns,
and writes failed at 9.0 ns and passed at 9.75 ns.
The table below gives, from the pattern runs of section 5, the time from a
rising CLK edge to the fall of rest (the timer running) and to its rise (the
column back at rest).

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge to rest falling (ns)
     - Write, edge to rest (ns)
     - Read, edge to rest (ns)
   * - tt
     - 0.6
     - 6.0
     - 6.5
   * - ss
     - 0.9
     - 8.3
     - 9.2
   * - ff
     - 0.4
     - 4.7
     - 5.1

The result latches change first at least 1.52 ns after the rising edge that
registers them (ff), against 0.5 ns required by the project's capture_margin
row. The gap between a precharge strobe and its share strobe at the timer's
pins is 100 ps at ff, 154 ps at tt and 266 ps at ss, against the plan's
budget of 100 ps.

7 Power
=======

The power row is measured by the power bench at tt with the sequencer as
sg13g2_stdcell cells at transistor level, over seven write and read pairs at
20 MHz. Each block group has its own supply pin on the column, and the bench
prints its energy per write and per read. The groups are listed below against
the plan's budget; the total misses the 40 uW limit.

.. list-table::
   :header-rows: 1

   * - Block group
     - Write (pJ)
     - Read (pJ)
     - Pair (pJ)
     - Budget (pJ a pair)
   * - sequencer logic
     - 0.72
     - 0.47
     - 1.18
     - 0.50
   * - access timer
     - 0.48
     - 0.74
     - 1.22
     - 0.35
   * - control buffers and strobe wiring
     - 0.18
     - 0.54
     - 0.73
     - 0.30
   * - data word lines, from VHV
     - 0.49
     - 0.00
     - 0.49
     - 0.35
   * - word-line drivers, from VDD
     - 0.05
     - 0.00
     - 0.05
     - 0.08
   * - reference word line, from VHV
     - 0.00
     - 0.00
     - 0.00
     - 0.02
   * - RWL drivers
     - 0.00
     - 0.57
     - 0.57
     - 0.45
   * - RSL drivers
     - 0.40
     - 0.85
     - 1.25
     - 0.50
   * - level_gen
     - 0.24
     - 0.01
     - 0.24
     - 0.45
   * - ref_gen
     - 0.00
     - 0.26
     - 0.26
     - 0.36
   * - bl_precharge
     - 0.00
     - 0.33
     - 0.33
     - 0.20
   * - sense_amp
     - 0.00
     - 0.50
     - 0.50
     - 0.30
   * - total
     - 2.55
     - 4.27
     - 6.82 (68.2 uW)
     - 3.86 (39 uW)

The rebuilt level shifter takes 0.49 pJ from VHV a write against 1.67 pJ in
the first column, and the held reference word line nothing against 2.10 pJ.
The access timer, the RSL drivers and the logic are furthest over their
budgets and are the next work.

8 Limits of use
===============

A row may be read at most 1521 times within any 30 us, measured at ff, 85 C
and 1.32 V: the disturb bench finds a loss of 0.165 mV a read at L3 and
0.007 mV at L1, against a reserve of 251 mV for reads that the allocation
keeps at L3 after the 30 us hold. The allocation is made for 600 reads at the
budget of 0.15 mV. A refresh scheduler must keep every row within that count.

9 Drawn core
============

The column core is drawn by layout/core.py, a klayout.db script that places
the kit's PCells one at a time and wires them (make layout). The core holds
the 16 data rows (write, read and source-line drivers, cell, dummy cell), the
three reference rows (read word-line driver, reference cell, dummy cell) with
the reference word-line driver, and below them the bitline precharge, the
sense amplifier, level_gen with its drawn segments, and ref_gen with its
dividers. The access timer and the sequencer are not drawn. Each leaf is one
or more rows of devices; every source and drain strip and every gate rises on
its own stub to a Metal3 track of its net above the row. The MIM capacitors
lie over their rows on Metal5 and TopMetal1, the storage capacitor over its
cell, with SN on the top plate.

Matching is drawn where the read chain's sigma budget needs it, as listed
below.

========================  =====================================================
Pair                      Drawing
========================  =====================================================
Latch input pair          Two fingers each, ABBA, mirrored, in the latch row
Latch regeneration pair   Two fingers each, ABBA, mirrored, with the equaliser
                          between the halves
Latch nodes x and xb      Lines mirrored about the latch's middle, the enable
                          line between them, free pitches beside their tracks
Footer pair               One device each side of the input pair, mirrored
Precharge pair            Two fingers each, ABBA, the equaliser between, the
                          strobe's track between RBL and RBLR
Read bitlines             Metal5 at the same place in their own columns, one
                          VSS line in Metal4 beside each, equal length to the
                          periphery
Reference and data cells  Same read devices, storage capacitor and
                          orientation; only the write transistor differs
Segment capacitors        One plate each, side by side over their own
                          precharge and share switches
========================  =====================================================

The table below gives each drawn block's area and the capacitance of its own
wiring, from Magic's extraction in signoff's pex check (signoff run of
signoff/column_core.toml in a clean clone, 23 December 2026, commit
2407ae2). Every block and the whole core had zero DRC errors and matched its
schematic.

=============  ==========  ===========  ===========================
Block          Area (um2)  Wiring (fF)  Placed
=============  ==========  ===========  ===========================
gc_cell        68.7        15.7         16 data rows
ref_cell       73.3        18.2         3 reference rows
dummy_cell     47.8        8.2          19 rows
wwl_driver     446.7       47.4         16 data rows and 1 for WWLR
rwl_driver     98.5        13.8         19 rows
rsl_driver     622.6       114.0        16 data rows
level_gen      2148.3      372.5        1
ref_gen        1924.3      293.6        1
bl_precharge   95.1        16.7         1
sense_amp      3383.8      219.2        1
column_core    72844       4862.7       the whole core
=============  ==========  ===========  ===========================

The core measures 215 by 339 um. Its drivers are not pitched to the cells:
the row pitch is set by the source-line driver, and the sense
amplifier and generators, which serve one column here, are wider than a
column. doc/column_core.png shows the drawn core (make core-plot).

signoff/column_core.toml (kind analog) checks every leaf and the whole core
with the kit's KLayout DRC deck and with LVS against cells/column_core.spice,
and holds core_levels on the whole core extracted at every corner. The
extracted leaves replace their schematics in every bench of
signoff/domgain.toml. The wiring between the leaves, which that configuration
does not extract, is loaded by cells/core_wires.spice (make wires). For each
line it holds the capacitance that the whole core's extraction puts on the
line less what the leaves' own extractions put on the pins that it joins,
with the coupling to other nets taken as capacitance to ground. The table
below gives the main lines. The macro's other fifteen columns add the row
lines over fifteen column pitches, which the layout script estimates from
their length in Metal3, as they are not drawn. The whole-core bench of
signoff/column_core.toml adds only those and the timer's strobe loads, since
the extraction holds the rest.

==================  ===========  =====================================
Line                Wiring (fF)  Joins
==================  ===========  =====================================
RBL                 22.8         16 cells, 3 reference dummies, SA
RBLR                21.5         16 dummies, 3 reference cells, SA
WBL                 37.1         16 cells, level_gen
PCH_B               31.6         19 dummies, precharge, SA
WWL, each row       16.3         driver, cell
RWL, each row       14.5         driver, cell, dummy
==================  ===========  =====================================

9.1 Results on the drawn core
-----------------------------

The table below gives the levels bench, one write and one read of each level,
on the whole core extracted with its own routing, the column adding only the
row lines over the other fifteen columns and the timer's strobe loads. The
first figures come from the core_levels row of the CI run `bash .ci/run` of
23 December 2026 at 05:42 in a clean clone (commit 31e96d5), with the
fingers merged (section 9.2). The second come from a signoff run of
signoff/column_core.toml in a clean clone at commit 2407ae2, the same
design simulated with Magic's netlist, one device a finger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Merged netlist: reads wrong of 8, smallest margin, slowest decision
       in its window
     - Magic's netlist: reads wrong of 8, smallest margin
   * - tt, 1.20 V
     - 0, 81.9 mV, 1.01 ns in 2.07 ns
     - 0, 68.8 mV
   * - ss, 1.08 V
     - 0, 38.9 mV, 1.56 ns in 2.69 ns
     - 0, 15.5 mV
   * - ff, 1.32 V
     - 0, 91.6 mV, 0.79 ns in 1.71 ns
     - 0, 82.0 mV
   * - sf, 1.08 V
     - 0, 64.9 mV, 1.23 ns in 2.08 ns
     - 0, 59.5 mV
   * - fs, 1.08 V
     - 0, 54.4 mV, 1.42 ns in 2.36 ns
     - 0, 25.2 mV

With Magic's netlist the smallest margin at ss is L1 against R12: there the
R12 reference sits lower against VDD than at tt (0.593 VDD against 0.619),
while the data levels keep their place. The 40 mismatch samples of the
mismatch_read row at ss, on the leaf-level column, read every level right,
with smallest margins of 37.2 to 67.9 mV in the CI run (12.8 to 67.5 mV with
Magic's netlist at commit 2407ae2).

9.2 Simulated netlist
---------------------

Magic extracts every finger of a multi-finger device as a device of its own.
make merged joins the parallel fingers of each device back into one device
of ng fingers, with the junction areas and perimeters summed
(python/domgain/merge_fingers.py), and both configurations simulate that
netlist through their extracted key; signoff checks it against the schematic
and against Magic's capacitance. It halves the whole core's device count
(1618 to 845), because the wide half of each source-line driver has 33
fingers. On the leaf-level column the levels bench at tt gave the same
figures within 0.3 mV of margin and 16 ps of decision time with either
netlist (77.1 against 76.9 mV, 0.99 against 0.97 ns). On the whole core at
ss the two differ more: the smallest margin was 15.5 mV with Magic's
netlist (clean-clone run at commit 2407ae2) and 38.9 mV with the merged one
(CI run at commit 31e96d5), and the levels at the first compare came 13 to
57 mV lower with the merged one. With Magic's netlist the read source line
of the whole core fell about 0.2 ns later against the compare than on the
leaf-level column, so the first compare caught the storage nodes before
the source line pulled them down. The cause of that delay is not found yet,
and the difference is listed in signoff/pending (merged_netlist_ss).

10 Open items
=============

The rows that are not met, the design budgets that are missed and the parts of
the specification that are not built yet are listed in signoff/pending with
their reasons. Margin mode is built, but its CMP edge does not mark the
cell's level (section 3), so no edge-search procedure is given here.

