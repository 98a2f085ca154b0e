.. ===========================================================================
.. design_review.rst   findings of the column design review
.. ===========================================================================

=====================================
domgain design review of the column
=====================================

1 Findings
==========

The column plan was reviewed before circuit design by reviewers who had no part in
it and who read only the specification, the plan and the locked limits. The table
below lists each finding with its failing case, its severity, the fix taken into the
plan and the test or run that covers it. A finding that the first transistor-level
column does not cover yet names the part that will bring its test; those parts
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ST gate tunnelling with the channel inverted (2.5 nA at 1.32 V, ff, 85 C)
       drains a 1.2 V level by hundreds of mV in 30 us.
     - high
     - Row read source line RSL at VDD in the hold, VSS only while the row is
       accessed; MIM storage capacitor of at least four times the ST gate.
     - leakage bench (section 2), retention bench
   * - 2
     - A 16-flop sequencer on a 120 MHz phase clock draws about 67 uW.
     - high
     - CLK at three times the access rate with both edges, input latches,
       a two- or three-flop counter, clock-gated result registers.
     - power bench with the logic as cells
   * - 3
     - Precharge and share switched on one edge fight through the share switches.
     - high
     - Non-overlap inside level_gen and ref_gen, 100 ps or more at every corner.
     - pattern bench (share_gap_ps at every corner)
   * - 4
     - The compare window is shorter than the race, and an unresolved compare
       keeps the previous bit.
     - high
     - n-channel precharge one threshold below VDD, latch footer fired from sae,
       output latch reset in every precharge.
     - cycle bench, levels bench
   * - 5
     - The read-chain sigma left out the RT pair and the current-factor terms.
     - high
     - Sigma budgeted at each reference with every kit mismatch term, sense
       amplifier offset measured at R01, R12 and R23.
     - levels bench (mismatch_read), sa_offset bench
   * - 6
     - A configuration of kind models runs no DRC, LVS or extraction.
     - high
     - A locked column_core configuration of kind analog once the core is drawn.
     - pending: drawn core (column_core)
   * - 7
     - The model-drift row is ill-posed where the drift is tiny.
     - medium
     - Tight transient tolerances, the kit's fixed conductance in the model,
       absolute drift printed beside the error.
     - pending: model and its bench
   * - 8
     - The uniform baseline sits below the sensing floor.
     - medium
     - Uniform spacing from the sensing floor to VDD.
     - allocation generator (prints the uniform hold beside the allocated one);
       pending: model bench for the allocation_gain row
   * - 9
     - The margin-mode edge search cannot locate L0.
     - medium
     - Search stated for L1 to L3, L0 tested by one compare at the floor.
     - pending: sequencer margin mode, its bench and the datasheet procedure
   * - 10
     - Clocking through two 60 us holds and a seven-step cycle search break the
       CPU budget.
     - medium
     - CLK stopped and REQ low in holds with a bounded step, five runs at most
       for each cycle search.
     - CI run (bench times printed)
   * - 11
     - Registered one-hot row enables alone exceed the logic budget.
     - high
     - Static decode of the latched address gated in each row driver by
       column-wide strobes.
     - power bench
   * - 12
     - Four RSL swings and a 48-gate reference WWL in every read break the read
       energy.
     - high
     - Reference RSLs tied to VSS, energies counted as 0.55 pJ a write and 1.2 pJ
       a read, power bench on the first netlist.
     - power bench
   * - 13
     - The current-race latch cannot meet the R23 offset and the race time
       together without a tail.
     - high
     - Matched latch footer fired a fixed delay after sae, pair and precharge pair
       sized for offset.
     - sa_offset bench, cycle bench
   * - 14
     - A dummy cell's floating inner node remembers the previous compare.
     - high
     - Every dummy inner node reset to VSS in each precharge, rows read in order
       so that L1 and L2 reads follow L0 reads.
     - pattern bench
   * - 15
     - The model's and the transistors' drift were taken in different states of
       the storage node.
     - medium
     - Lift map, read-state capacitance and leakage at the hold voltage in the
       model, drift stated in read-state volts.
     - pending: model and its bench
   * - 16
     - The first rebudget of energy (3.47 pJ a pair) came to about 5.6 pJ:
       flops clocked at both edges, a delay-cell chain for the windows, four
       word-line pulses a read and a 140 um RSL pull-down swung in every access.
     - high
     - Input latches and output registers clocked only after a read, an access
       timer with RC delay elements in the column, the row's RWL held across
       both compares, a split RSL pull-down whose wide half acts only in reads;
       every block group printed against its budget.
     - power bench (not met, signoff/pending)
   * - 17
     - A row read back to back at the rated cycle loses L3 past R23 within
       30 us.
     - high
     - RSL low only around the compares of a read, the allocation carries 600
       reads of one row within 30 us, the datasheet states the largest number
       of reads of one row within 30 us as a limit of use.
     - disturb bench, row read_disturb
   * - 18
     - The sign-off run overran CI's hard limit (61 minutes on 8 cores).
     - high
     - Pattern and retention cut into parallel parts, the mismatch samples on a
       read-path column with twelve rows lumped, runs timed by CI.
     - CI run, which prints each bench's time
   * - 19
     - A read cycle found on nominal decisions fails slow mismatch samples.
     - medium
     - Fixed compare windows set by the access timer, only the word lines and
       RSL released at the decision; the pattern and the samples at the rated
       period; each sample's slowest decision printed against its window.
     - levels bench (samples), cycle bench
   * - 20
     - R23 cannot be refilled through a write transistor held on at ss with VDD
       1.32 V and VHV 2.43 V.
     - medium
     - All three reference lines erased and shared from dividers at VDD, R23's
       about 220 fF.
     - pattern bench at every corner

2 Notes on finding 1
====================

The leakage bench (benches/leakage.sp) forces the storage node of one cell at
ff, 85 C and 1.32 V, and also holds free cells for 30 us from every level. Its
tables are committed in python/domgain/data/ and were made by `make leakage`
(`signoff sim signoff/domgain.toml leakage --corner ff --at vdd=1.08,1.32`), on
the schematic. The table below sets its figures beside those of finding 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Finding 1
     - Leakage bench
   * - ST gate current, RSL at VSS, SN 1.32 V
     - 2.5 nA
     - 2.50 nA
   * - ST gate current, RSL at VSS, SN 0.7 V
     - 81 pA
     - 81.1 pA
   * - ST gate current, RSL at VSS, SN 0.5 V
     - 17 pA
     - 17.1 pA
   * - 30 us loss from 1.2 V, RSL at VSS
     - 354 mV (16 fF of MIM)
     - 378 mV (32 fF of MIM)
   * - 30 us loss from 1.2 V, RSL at VDD
     - 11 mV (16 fF), 23 mV (8 fF)
     - 6.6 mV with WBL at VSS, 4.2 mV with WBL at VDD (32 fF)
   * - Largest drift of any level in 30 us, RSL at VDD
     - 25 mV budgeted
     - 7.7 mV fall, 13.7 mV rise

The gate currents are reproduced exactly. The holds with RSL at VDD lose about
half of the review's figure, as the storage capacitor is twice as large. With
RSL at VSS this cell loses a little more than the review's, although its
capacitor is larger; the review's cell netlist (in particular the bias of the
node between RT and ST) is not available, so that difference is not traced.
The conclusion of the finding holds: with RSL raised in the hold a level loses
a few mV in 30 us and not hundreds. The write transistor's off-current (2.8 pA
at 1.32 V with WBL at VSS) is now the largest part of the hold current at the
upper levels, and the gate current charging SN from the source overlap is the
largest at the lowest levels.

3 Cases of the second reading
=============================

A second reading of the plan found three cases, each checked here with the
shortest run that shows it. All three held for the plan of the first column,
and each is now fixed in the one-period column.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - RSL was low through all six phases of every access, so a row read
       continuously at 20 MHz lost L3 past R23 well before 30 us, and the
       retention bench read only after its holds.
     - RSL falls with the read's share step and rises at the second decision
       (a write keeps it low through the write); the allocation carries 600
       reads of one row; the disturb bench measures the loss per read.
     - disturb bench at ff, 85 C, 1.32 V, row read_disturb
   * - 2
     - The edge that registered a compare also started the precharge that
       reset the latch being registered, a race no bench covered.
     - The access timer latches each decision in its own result latch, which
       is cleared only at the first compare of the next read; the edge that
       registers it comes a whole access earlier.
     - pattern bench at every corner, row capture_margin (0.5 ns or more)
   * - 3
     - A request at the second or third count of the free-running phase
       counter missed phase 0, so a write could be lost silently.
     - There is no phase counter: every rising edge with REQ high starts an
       access.
     - Icarus test tests/test_sequencer_requests.py, requests after 0, 1 and 2
       idle cycles and back to back
