# domgain

domgain is a 2-bit-per-cell 3T gain-cell eDRAM column for IHP SG13G2. Each cell
holds one of four levels on the gate of its storage transistor, written by charge
sharing on a folded write bitline and read by two successive compares against
reference gain cells. The levels and references are placed by the project's own
allocation so that every level reaches its bound at the same time under the
worst-case leakage measured at ff and 85 C, with 600 reads of one row carried
within the 30 us hold. The column is meant as dense scratch storage for SoC
accelerators whose data lives only tens of microseconds.

The column holds 16 data rows, 3 reference rows, all row drivers, the level and
reference generators, the bitline precharge, the sense amplifier and a
self-timed access timer, with the other fifteen columns of a 16x16 macro as
loads on the row lines. An access takes one CLK period: the rising edge that
takes a request starts the timer, which runs the steps of a write or a read
from RC delay elements and returns the column to rest before the next edge.
The sequencer is synthesisable SystemVerilog and acts in every bench, as RTL in
ngspice's d_cosim or as sg13g2_stdcell cells at transistor level.

The column core (cells, drivers, level and reference generators, precharge
and sense amplifier) is drawn by one klayout.db script, layout/core.py, with
the kit's PCells, and every column bench simulates the drawn leaves as
extracted by signoff. The access timer is not drawn yet.

## Block diagram

```
         CLK REQ WE ADDR WDATA MARGIN                 RDATA VALID CMP
                        |                                   ^
              +---------v-----------------------------------+---------+
              | domgain_sequencer (rtl/, sg13g2_stdcell cells)        |
              +--+----------+---------------------------------^-------+
             sel0..15   go, write_en, margin_en, t1..t3       | rest bit1 bit0
                 |          |                                 |
                 |    +-----v---------------------------------+-------+
                 |    | access_timer: RC steps, strobes, result latches|
                 |    +--+--------+---------+---------+--------+----^--+
                 |  wwl_en rsl_en  rwl_en   pch_w      pch_r  pch_b |out
                 |       rsl_r    ref_en0-2 share_w    share_r sae  |outb
   VHV  +--------v------v-+ +------v-----+ +-v--------+ +-v------+  |
    --->| wwl_driver x17  | | rwl_driver | | level_gen| | ref_gen|  |
        | rsl_driver x16  | | x19        | | A, B     | | dividers  |
        +------+----------+ +---+--------+ +--+-------+ +--+-----+  |
     WWL RSL   |            RWL |         WBL |    WBLR0-2 |        |
        +------v----------------v-------------v------------v------+ |
        | 16 gc_cell on RBL + 16 dummy_cell on RBLR               | |
        |  3 ref_cell on RBLR (WWL held at VHV) + 3 dummies       | |
        +-------------------+----------------------+--------------+ |
                        RBL |                 RBLR |                |
                       +----v----------------------v---+            |
                       | bl_precharge, sense_amp       +------------+
                       +-------------------------------+
```

## Interface

The sequencer's pins are listed below; the column's own ports are in the
datasheet, section 2.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | one rising edge per access, 12 ns rated period |
| RST_N | in | asynchronous reset, active low, clears every output |
| REQ, WE | in | request and write enable, sampled at every rising edge |
| ADDR[3:0], WDATA[1:0], MARGIN | in | row, write data, margin mode |
| RDATA[1:0], VALID | out | read data with VALID, registered at the edge after the read |
| CMP | out | first compare of a margin read |

## Results

The table lists each row of the specification and the project's own rows
with two figures. The first comes from the drawn core, its leaves extracted
with their parallel fingers merged and the lines between them loaded from
the whole core's extraction, and was made by the CI run `bash .ci/run` of
23 December 2026 at 05:42 in a clean clone (commit 31e96d5), unless the
figure names another run. The second is the schematic column's figure from
the CI run of 22 December 2026 at 18:05 (commit 7588dc6), before the core
was drawn, when the rated period was 10 ns. signoff leaves each run's table
and values in build/signoff/domgain/spec/.

| Row | Limit | Drawn core, extracted | Schematic | Corner | Status |
|---|---|---|---|---|---|
| pattern_typical: cells read wrong | 0 | 0 of 64 reads, margin 75.6 mV | 0 of 64, margin 50.0 mV | tt | met |
| pattern_corners: cells read wrong | 0 | 0 of 64 at each corner, margins 34.0 (ss), 80.1 (ff), 77.5 (sf), 50.0 mV (fs) | 0 at each corner, margins 42.0 to 51.4 mV | ss ff sf fs | met |
| retention_30us: levels read wrong after 30 us | 0 | 0 at 1.08 V (margin 68.3 mV) and at 1.32 V (77.3 mV) | 0, margins 50.3 and 57.9 mV | ff, 85 C | met |
| retention_60us (stretch) | 0 | 0 at 1.08 V and at 1.32 V | 0 at both | ff, 85 C | met |
| mismatch_read: levels read wrong, 40 samples | 0 | 0 in each sample, margins 37.2 to 67.9 mV | 0, margins 40.3 to 46.5 mV | ss | met |
| sa_offset_r01, sigma | 12 mV | 354 mV (the bench does not bracket the offset) | 4.80 mV | ss | missed |
| sa_offset_r12, sigma | 12 mV | 2.63 mV | 1.36 mV | ss | met |
| sa_offset_r23, sigma | 12 mV | 394 mV (as r01) | 2.60 mV | ss | missed |
| read_cycle | 12 ns | 12.01 ns, no period up to 12 ns passed (at 12.0 ns row 10's L2 read as 01) | 10.5 ns | ss | missed |
| write_cycle | 12 ns | 12.01 ns, as read_cycle | 9.75 ns | ss | missed |
| power, all rails, 20 MHz | 40 uW | no value: the bench's 1015 ns ran out at the 12 ns period; 123.5 uW in the CI run of 22 December 2026 (commit 50b6bf5) | 68.2 uW | tt | missed |
| read_0v96 (stretch) | 0 | 0, margin 66.9 mV in the levels bench with the sequencer as RTL; with the shipped gate-level sequencer an L2 is read as 01 (failing) | 0, margin 39.6 mV | tt, 0.96 V | not met with the gate-level sequencer |
| read_disturb (own): reads of one row within 30 us | 600 | no value: L1 rose by 0.008 mV a read in the burst, which the measurement refuses | 1521 | ff, 85 C, 1.32 V | open |
| capture_margin (own): CLK edge to a result latch's first change | 0.5 ns | 1.51 ns | 1.52 ns | ff (worst) | met |
| allocation_gain (stretch) | none | not measured, no model yet | not measured | ff | open |
| model_drift | 15 % | not measured, no model yet | not measured | | open |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack_slow, sequencer_slack_fast | | not built yet | not built | | open |

The margins are the smallest distance, in storage-node volts, between a cell
and the reference that it is compared with at the start of the compare, on
the side of its written level. The whole core extracted with its own routing
(signoff/column_core.toml, core_levels) reads every level right at every
corner in the same CI run, with smallest margins of 81.9 (tt), 38.9 (ss),
91.6 (ff), 64.9 (sf) and 54.4 mV (fs). Power is split
by block group in the datasheet, section 7.

Rows that are not met, design budgets that are missed, and parts of the
specification that are not built yet are listed with their reasons in
`signoff/pending`, which CI prints.

## Sign-off

The project needs the command `signoff`, which judges the benches, corners and
limits; the project writes no runner or judge of its own. Its configurations
are `signoff/domgain.toml`, which includes the locked limits in
`signoff/domgain.limits.toml`, and `signoff/column_core.toml` (kind analog),
which includes `signoff/column_core.limits.toml` and checks the drawn core's
DRC, LVS and extraction and its levels row. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Use

Two commands do all the set-up on a fresh machine with the tools of the kit
(ngspice 45, Icarus Verilog, Yosys with read_slang, KLayout, signoff) on the path and
PDK_ROOT pointing at the kit:

```
make          # builds the Python environment, the logic and the testers, runs the typical pattern
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make leakage`, `make calibrate` and `make allocation` remake the committed
leakage tables, the levels recorded at tt and the generated allocation
include. `make layout` draws the core into build/gds, `make wires` remakes
cells/core_wires.spice from it, `make core-plot` remakes doc/column_core.png,
and `make crossings` runs the block benches at the crossed corners. `bash .ci/run` is the CI entry point, and it
prints each bench's wall time.

The CI run of 22 December 2026 at 18:05 took 33 minutes on 8 cores of this
machine from a clean clone, against the aim of 30 minutes. Signoff's own
parallel runs and the parallel parts together outnumber the cores about three
to one, so wall times overstate each run: the longest single ngspice run took
8.0 minutes of processor time (a retention part, 20.7 minutes of wall time)
and the pattern parts 6.0 minutes at most. `bash .ci/run` prints each bench's
wall time and each part's processor time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, the generated cells/allocation.spice and cells/core_wires.spice |
| layout/ | the klayout.db script that draws the column core (make layout) |
| benches/ | ngspice decks, bench harnesses and the SystemVerilog testers |
| rtl/, flow/ | the sequencer and its synthesis script |
| python/domgain/ | allocation, measurements, netlist and stimulus tools; leakage tables in data/ |
| tests/ | pytest tests; inputs written by the project in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, plots |
