# domgain

domgain is a 2-bit-per-cell 3T gain-cell eDRAM column for IHP SG13G2. Each cell
holds one of four levels on the gate of its storage transistor, written by charge
sharing on a folded write bitline and read by two successive compares against
reference gain cells. The levels and references are placed by the project's own
allocation so that every level reaches its bound at the same time under the
worst-case leakage measured at ff and 85 C. The column is meant as dense scratch
storage for SoC accelerators whose data lives only tens of microseconds.

This first transistor-level column holds 16 data rows, 3 reference rows, all row
drivers, the level and reference generators, the bitline precharge and the sense
amplifier, with the other fifteen columns of a 16x16 macro as loads on the row
lines. The read sequencer is synthesisable SystemVerilog and acts in every bench,
as RTL in ngspice's d_cosim or as sg13g2_stdcell cells at transistor level.

## Block diagram

```
              CLK REQ WE ADDR WDATA MARGIN            RDATA VALID CMP
                            |                               ^
                  +---------v-------------------------------+---------+
                  | domgain_sequencer (rtl/, sg13g2_stdcell cells)    |
                  +--+--------+---------+---------+--------+-----+----+
                 sel, strobes |     t, pch_w,   pch_r,   pch_b  sae  ^ SA_OUT
                     |        |     share_w     share_r    |     |    |
   VHV  +------------v--+ +---v---------+ +--v---------+   |     |    |
    --->| wwl_driver x17| | rwl_driver  | | ref_gen    |   |     |    |
        | rsl_driver x16| | x19         | | R01 R12 R23|   |     |    |
        +------+--------+ +---+---------+ +--+---------+   |     |    |
     WWL RSL   |              | RWL          | WBLR0..2    |     |    |
        +------v--------------v--------------v----------+  |     |    |
        | 16 gc_cell on RBL + 16 dummy_cell on RBLR     |  |     |    |
        |  3 gc_cell (references) on RBLR + 3 dummies   |  |     |    |
        +------^---------------------+-----------+------+  |     |    |
          WBL  |                 RBL |      RBLR |         |     |    |
        +------+------+         +----v-----------v-----+   |     |    |
        | level_gen   |         | bl_precharge         |<--+     |    |
        | segments A,B|         | sense_amp            |<--------+    |
        +-------------+         +----------+-----------+              |
                                           +--------------------------+
```

## Results

The table lists each row of the specification with its latest figure. Every
figure comes from the schematic (no layout is drawn yet), with estimated wire
loads and the other fifteen columns as row-line loads. All were made by the run
`signoff run signoff/domgain.toml` of 22 December 2026 (8 cores, 49 minutes),
whose table and values signoff leaves in build/signoff/domgain/spec/.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| pattern_typical: cells read wrong | 0 | 0 of 64 reads, worst margin 50.8 mV | tt | met |
| pattern_corners: cells read wrong | 0 | 0 at every corner, worst margin 41.0 mV (fs) | tt ss ff sf fs | met |
| retention_30us: levels read wrong after 30 us | 0 | 0 at 1.08 V (margin 38.7 mV) and at 1.32 V (43.5 mV) | ff, 85 C | met |
| retention_60us (stretch) | 0 | 0 at 1.08 V and at 1.32 V | ff, 85 C | met |
| mismatch_read: levels read wrong, 40 samples | 0 | 1 in each of samples 12 and 16 | ss | missed |
| sa_offset_r01, sigma | 12 mV | 5.63 mV | ss | met |
| sa_offset_r12, sigma | 12 mV | 1.43 mV | ss | met |
| sa_offset_r23, sigma | 12 mV | 4.76 mV | ss | met |
| read_cycle | 12 ns | 11.64 ns | ss | met |
| write_cycle | 12 ns | 6.36 ns or less | ss | met |
| power, all rails, 20 MHz | 40 uW | 124.1 uW | tt | missed |
| read_0v96 (stretch) | 0 | 0, margin 42.5 mV | tt, 0.96 V | met |
| allocation_gain (stretch) | none | not measured, no model yet | ff | open |
| model_drift | 15 % | not measured, no model yet | | open |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack_slow, sequencer_slack_fast | | not measured, not built yet | | open |

The margins are the smallest distance, in storage-node volts, between a cell
and the reference that it is compared with, on the side of its written level.
The write-cycle search stops at its fifth run, which passed, so 6.36 ns is an
upper bound.

Rows that are not met, and parts of the specification that are not built yet,
are listed with their reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs the command `signoff`, which judges the benches, corners and
limits; the project writes no runner or judge of its own. Its configuration is
`signoff/domgain.toml`, which includes the locked limits in
`signoff/domgain.limits.toml`. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Use

Two commands do all the set-up on a fresh machine with the tools of the kit
(ngspice 45, Icarus Verilog, Yosys with read_slang, signoff) on the path and
PDK_ROOT pointing at the kit:

```
make          # builds the Python environment, the logic and the testers, runs the typical pattern
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make leakage` and `make allocation` remake the committed leakage tables and the
generated allocation include. `bash .ci/run` is the CI entry point, and it
prints each bench's wall time.

The whole sign-off run took 49 and 54 minutes in two runs on 8 cores of this
machine, against the aim of 30 minutes, and a shared CI host has run the benches
2.4 times slower. The longest single ngspice runs are the two retention runs (19
to 23 minutes of one core with every core busy, 4 to 8 minutes over the aim of
15) and the pattern at ss (17 to 21 minutes). A column run costs about 5 us for
each of its 1240 MOS devices at every Newton iteration, and the pattern needs
about 28,000 time points for its 128 accesses.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, and the generated cells/allocation.spice |
| benches/ | ngspice decks, bench harnesses and the SystemVerilog testers |
| rtl/, flow/ | the sequencer and its synthesis script |
| python/domgain/ | allocation, measurements, netlist and stimulus tools; leakage tables in data/ |
| tests/ | pytest tests; inputs written by the project in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, plots |
