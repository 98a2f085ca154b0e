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
figure comes from the schematic (no layout is drawn yet), and the run that made
it is named beside it: `signoff sim signoff/domgain.toml BENCH --corner C` for a
single bench, or the CI run of `signoff run signoff/domgain.toml`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| pattern_typical: cells read wrong, tt | 0 | RESULTS_PENDING | |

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
generated allocation include. `bash .ci/run` is the CI entry point.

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
