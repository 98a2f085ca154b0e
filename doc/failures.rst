.. ===========================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ===========================================================================

======================
domgain design failures
======================

Each entry is a failure met while the first transistor-level column was
designed, with its cause and the fix taken. Entries are grouped by block.

1 Cell and leakage
==================

1.1 Narrow hv write transistor with fA off-current
   The kit's sg13_hv_nmos gave 3 fA of off-current at W 0.15 um and L 0.45 um,
   against 7 pA at W 0.22 um and 0.2 pA at L 1 um, which no physical device
   does. The model leaves its valid region below W 0.22 um at short L. The
   write transistor is kept at W 0.4 um and L 0.5 um, where the off-current
   rises smoothly with width (2.8 pA at ff, 85 C, mostly edge leakage).

1.2 Write transistor too large for the word-line energy
   A 1.0 x 0.6 um write transistor settled the node fast, but each of its
   gates took 2.3 fF at 2.7 V, so the reference word line over 48 cells cost
   about 1.6 pJ a read. It was cut to 0.4 x 0.5 um (0.93 fF a gate), which
   still settles the node within 1 % in a phase at ss (10 kohm against 37 fF).

1.3 Floating leakage sweep nodes in the lift map
   The first lift map forced the storage node with .ic and uic, but the MIM
   model's series resistor took the node back to the capacitor's internal
   node at 0 V. The initial condition is now set on the capacitor's internal
   node and the operating point is solved with it.

1.4 Hold drift lost in the integration error
   With reltol 1e-4 the 30 us hold transients drifted by up to 4 mV from
   integration error alone, as much as the leakage. The hold now runs with
   reltol 1e-5, abstol 1e-18 and vntol 1e-9.

2 Level allocation and generators
=================================

2.1 Segment sizes diverged in the first solver
   Solving segment A and B by fixed-point iteration oscillated, because the
   charge of B enters L1 with a gain above one. The two charge balances are
   now solved together in closed form.

2.2 Reference levels off by up to 50 mV
   The first reference dividers left out the switch junctions on each divider
   node, so R23 came out 51 mV low at tt. The generator now carries a fixed
   capacitance for every switched node, fitted to the levels written at tt
   (29.2 fF on the cell segment, 7.0 fF on a reference line, 2.6 fF on a
   divider or segment node). The remaining error is under 10 mV.

2.3 Operating point of the write bench failed
   Many storage and divider nodes float behind off switches, so the DC
   operating point did not converge. Every bench now starts from both
   supplies ramping from 0 V.

3 Row drivers
=============

3.1 Three-stage hv word-line chain too slow
   With a small level shifter and three hv inverters, the reference word
   line took 1.26 ns to rise at ss, because each hv stage costs about 150 ps
   there. The output stage is now driven straight from the shifter, the
   fan-out is in the lv row gate, and the shifter's set side is strong.

3.2 Level shifter powered up in the wrong state
   At sf with both supplies ramping together, a word line went to 2.33 V for
   30 ns, because the set-side pull-down was three times the reset side while
   the row gate's outputs were undefined at low VDD. Both pull-downs are now
   equal, so the wider pmos sets the power-up state, and the word line stays
   under 0.14 V in every ramp order.

3.3 Shifter nodes kicked past the rails
   Gate-drain coupling of the shifter's pull-downs drove its inner node to
   -0.48 V, putting over 3.4 V across an hv pmos at sf. Keepers on both sides
   bring the excursion to 0.25 V for about 0.1 ns per edge. The remaining
   transient (3.13 V at sf, 3.23 V at ff) is listed as open.

3.4 RSL floating between pull-up and pull-down
   A slow pull-up path in the split predriver left RSL undriven for a moment,
   so it kicked 0.19 V above VDD and 0.15 V below VSS at ss. A faster pull-up
   gate path brings this to 0.10 V and 0.01 V.

4 Read chain
============

4.1 Footer fired too late
   Four long-channel inverters fired the latch footer 2 ns after sae at ss, so
   an R01 compare resolved only at the end of its phase. Three short inverters
   now fire it about 0.33 ns after the latch is released.

4.2 Footer fought the precharge
   The footer enable fell up to 0.5 ns after rst, so up to 500 uA flowed
   through the precharge and the footer together. The enable is now a NOR of
   the delay chain and rst, with a strong pull-down on rst.

4.3 Second-compare offset
   With the latch released at sae, the split of the cell current between the
   line and the latch node depended on the latch pair's threshold, and at R23
   the lines collapsed before the latch decided (sigma 41 mV). The latch nodes
   are now held at VDD for about 0.35 ns after sae (sigma 5.7 mV at R23).

4.4 Both outputs set
   With one threshold on each side, both latch nodes dipped below it at ff in
   R23 and equal compares. One side must now be below a low-threshold
   inverter while the other is still above a higher NAND threshold.

4.5 Output held the previous bit into the precharge
   A NAND output latch cleared only after the latch nodes recovered, 0.5 ns
   after rst. An AOI latch cleared by rst directly replaced it.

4.6 Slow lockout
   With the losing side's threshold near 0.7 V, the output waited for the
   losing node to recover, and R01 took 1.54 ns at ss. The thresholds moved to
   about 0.5 V and 0.4 V, giving 1.37 ns.

4.7 Reference levels low at ss
   At ss and 1.08 V the reference share switches (1 um transmission gates)
   sat near mid-rail with both halves close to threshold, so R01 was still
   61 mV short of its divider's level when the one-phase share ended. The R01
   and R12 gates are now 4 um and the segment gates 4 um and 2 um. The larger
   junctions on the small R23 divider then pulled R23 64 mV low, so R23, which
   sits high enough for its pmos alone, went back to 1 um and 2 um.

4.8 Drawn sizes off the written levels
   A single fitted parasitic for every switched node left errors of up to
   17 mV between the levels the column wrote and their targets. The generator
   now takes the levels written at tt by the levels bench, finds for each
   share the extra capacitance that explains it, and sizes the capacitors
   with it. The written levels then lie within 4 mV of their targets at tt.

4.9 L3 against R23 settles after the register's edge in two mismatch samples
   In 2 of the 40 levels samples at ss (12 and 16) one read returned a wrong
   bit, while the storage-node margins stayed above 47 mV and the sense output
   was right just before its RWL strobe ended. In both, the compare of L3
   against R23 settled only 464 and 508 ps before the strobe's end, against
   680 to 720 ps in the passing samples, so the bit was registered before it
   settled. The tester read L3 as 10 in sample 12, and with an unknown low bit
   in sample 16, whose sense output was between the logic thresholds at the
   edge. The RT and ST stack has its lowest current gain at R23, where the
   RT pair's mismatch moves the race the most. Not fixed yet: the RT is to be
   sized again from the R23 case, and the row stays on the pending list.

5 Sequencer and logic
=====================

5.1 Strobes dipped at rising-edge boundaries
   Strobes decoded from a rising-edge counter and CLK dipped at some phase
   boundaries (wwl_en between phases 1 and 2, pch_w between 5 and 0), because
   CLK moves before the counter. A falling-edge third flop and a searched
   state code fixed it.

5.2 pch_r dip at the phase 3 to 4 boundary
   No three-flop code removed it, so its low window now ends through a latch
   that is cleared in phase 3.

5.3 Phase-0 outputs showed the previous access's mode
   The mode latches update after the counter, so wwlr_en could pulse in a
   write that followed a read. The early-read and data latches are now
   cleared inside every access and fed from the pins.

5.4 Duplicated decode and port order
   ABC duplicated the phase decode (35.4 uW), and Yosys put ADDR first in the
   port list. The decode is now built from fixed cells, and the netlist
   converter writes a checked fixed port order.

5.5 CMP and RDATA[1] on one net
   A SPICE subcircuit cannot give one net two port names, so the converter
   stops on it, and CMP has its own buffer.

6 Benches and tools
===================

6.1 Cosimulation stalled on a wide port
   ngspice's Icarus bridge spins forever on a Verilog port wider than 32 bits
   (32 works, 33 stalls). The column controls now leave the cosimulated
   module through a 16-bit and a 17-bit port.

6.2 Column runs six times too slow
   With any XSPICE device in the circuit ngspice cuts trtol from 7 to 1 for
   the whole circuit, and with reltol 1e-4 a 150 ns stretch of the pattern
   took 196 s. The bridges only carry logic levels, so the analog default is
   restored with `set xtrtol=7`, and the column benches run at reltol 1e-3;
   the same stretch takes 55 s. The offset bench keeps reltol 1e-4 for its
   0.25 mV search, and the leakage hold 1e-5.

6.3 Time reversal in the Icarus bridge
   With d_cosim's default delay (1 ns) every control was a nanosecond late,
   and with a delay shorter than the largest time step ngspice reported time
   reversal. The delay is 100 ps and the column benches step at most 100 ps.

6.4 Retention holds could not run with the RTL in cosimulation
   A 120 us run at 100 ps steps would take hours, and a larger step needs a
   larger bridge delay, which moves every strobe against the compare. The
   retention bench runs the logic as cells from the tester's recorded
   inputs, with no XSPICE device, so the holds take 20 ns steps.

6.5 The other columns loaded the column's own precharge strobe
   The other fifteen columns' precharge and dummy-reset gates hung on the
   column's buffered pch_b, so about 2 pF of the other columns' load was
   counted as this column's power (100 uW instead of 52 uW at tt). They now
   take a copy of the strobe on their own supply.

6.6 R12 short at ss
   R12 was written from a line precharged to VDD, and at ss the write
   transistor takes longer than phase 0 to pass VDD into the node, so R12 came
   out 18 mV low and the L1 reads kept only 24 mV of margin (two of the first
   35 mismatch samples read wrong). R12 is now written like R01, from a
   divider at VDD into a line at VSS, which the write transistor erases within
   the phase; the ss margin of a nominal levels run went from 26 mV to 48 mV.

6.7 Wrong reads with every compare right
   The column post counted no wrong compare in the two failing mismatch
   samples, because it takes the sense output just before the RWL strobe
   falls, and the logic registers it earlier. The post now also prints the
   shortest time from a rising sense output to the end of its compare
   (decision_lead_ps), and the tester prints every wrong read with its level.

6.8 Column benches timed out in CI
   The pattern at ss and both retention runs passed their 40-minute time-outs
   on the CI host, which ran every column bench about 2.4 times slower than
   this machine does with every core busy. The time-outs are now about three
   times the longest loaded run here (90 minutes for pattern and retention,
   120 for the cycle search, whose ten runs go two at a time).

6.9 Block testbenches behind the rebuilt row drivers
   The drivers and timer benches, which no row runs, no longer matched the
   cells: the drivers bench gave rsl_driver five ports with an active-low
   strobe, and the timer bench saved a net rsl_w that the timer no longer
   has. Both benches stopped with an ngspice error at every corner. The
   drivers bench now drives strobe and strobe_r high for a read and strobe
   alone for a write, as the timer does, and the timer bench saves rsl_en.

6.10 Offset bench aborted at ss and 1.32 V
   At ss, -20 C, 1.32 V and VHV 2.43 V one of the 24 transients of the
   offset search (R23, fourth step) stopped at 3.78 ns with "timestep too
   small" at the inner node of the precharge strobe's kit buffer, so the run
   is void. The bench runs at reltol 1e-4 for its 0.25 mV search, and the
   kit buffer's fast edge then needs steps below ngspice's floor. The
   offset row is specified at ss and 1.08 V only, where the search
   completes. Fix: pending; a retry of a failed step with a smaller
   largest step, or a slower edge on the strobe sources, are the options.

7 One-period column and access timer
====================================

7.1 Timer latch lost its state at ss
   The timer's first result and mode latches held their state with a weak
   keeper, which the data input overpowered at ss while the latch was meant
   to be closed. They are now clocked latches whose keeper is cut while they
   are open.

7.2 Held row word line biased the second compare
   With the row's RWL held across both compares, the cell's branch kept its
   current through the second precharge while the new reference's word line
   rose cold, and the latch kept a memory of the first decision. Both word
   lines of a compare now rise into the precharge, and the latch's inner
   nodes are equalised in every precharge.

7.3 Writes lost at the end of the write
   The first one-period pattern read every level as 00 (48 wrong reads of 64
   at tt). The old word-line driver hung about 15 fF of strobe gate on
   wwl_en in every row, so the strobe and then the shifter fell about 1 ns
   late, and WBL was cleared with the word line still at VHV. The driver
   was rebuilt with minimum gate inputs and a two-stage output after a
   contention-limited shifter (1.4 ns strobe to 90 % of VHV at ss, 166 fC
   from VHV a pulse at ss against 558 fC before), and the step that holds
   the share after the word line falls is now 1.5 ns at ss.

7.4 Reference still settling at the first compare
   With the reference word line held high, a reference is shared into an
   erased line through its write transistor. R12 was still rising when the
   first compare started: one wrong read at tt, and 5 mV of margin for L1
   against R12 at ss. The data cell's 0.4 um write transistor and the
   generators' own non-overlap delay cells (0.5 ns at ss) were the cause.
   The reference rows now use ref_cell, whose write transistor is 2 um wide
   with the read devices and CS of the data cell, and the generators only
   buffer the timer's strobes, whose own gap keeps precharge and share apart.

7.5 Accesses dropped at ff
   At ff, 85 C the timer's start latch was disarmed by run in the same gate
   delay as run_n fell, so some go edges set run for a few tens of ps only
   and the access never ran (11 wrong reads at ff). The latch is now disarmed
   by run_late, after run_n holds it.

7.6 Read longer than the design cycle at ss
   With the read's share step first lengthened to 2 ns for the reference
   settling of 7.4, a read ran 10.0 ns from its CLK edge to rest at ss, so a
   9 ns period skipped every second read (32 wrong reads at ss). With the
   wide reference write transistor the share step is 0.6 ns again, and a
   read ends 8.8 ns after its edge at ss. The rated period is 10 ns. With
   the share gaps later lengthened to 100 ps at ff (9.2 ns edge to rest), the
   cycle bench passes reads at 10.5 ns (9.75 ns fails) and writes at 9.75 ns
   at ss, so the 9 ns design cycle is not met; the limit is 12 ns.

7.7 CLK events lost in the Icarus bridge at ff
   At ff a read ended 4.8 ns after its edge, just before the tester's CLK
   fell at half the period, and in 27 of 64 reads the bridge then
   delivered neither that fall nor the next rise, so the access never
   started. The tester's CLK is now high for 30 % of the period, which keeps
   its falling edge clear of the column's rest edge at every corner.

7.8 Levels calibrated where the sense amplifier does not see them
   The allocation was calibrated on each level just before its word line
   fell, but at the compare the node sits 11 to 33 mV higher (RSL and RWL
   couple into it in the read), while the references were taken at the
   compare; L2 kept only 16.5 mV to R23 at tt. Every level is now recorded at
   the start of the first compare of a read, and the allocation places the
   levels in that state, with no separate coupling term.

7.9 Pattern too slow for the CI time
   The whole sign-off took 42 minutes on 8 cores, and three of the four
   pattern parts spent a quarter of their time writing the previous pass
   again. Those parts now start with every node at the previous pass's level
   by initial condition, and each part's processor time is printed by CI.
   The clean-clone CI run then took 33 minutes, still 3 minutes over.

7.10 Bit 0 lost at ss with the passives at bcs
   At ss, -20 C and 1.08 V with the resistors and capacitors at bcs, the
   levels bench read L1 as 00 with every compare on the right side. The
   second compare, against R01, decided 1.25 ns after it started, but the
   timer closed bit 0's result latch 1.30 ns after the start, when the latch
   node had reached only 0.38 V. That window is the compare-2 delay element,
   a rppd resistor into a MIM capacitor, which is 22 % shorter with bcs
   passives (1.54 ns against 1.96 ns at ss), while the sense amplifier keeps
   the speed of ss transistors near the sensing floor. The column post did
   not see it, because it ends compare 2 where the precharge rises, about
   1.2 ns after the latch has closed. Fix: window2 now ends with run_n
   instead of step5, so bit 0's latch stays open until the access ends
   without lengthening the read; in a copy of the netlist this gave a
   1.86 ns window, a 0.30 ns lead of the decision and no wrong read at
   ss_bcs, and at ff_wcs the latch still closed 0.4 ns before the sense
   output cleared.

8 Drawn core
============

8.1 Sense amplifier undecided after extraction
   Drawn as one row of 67 devices, 136 um long, with every net on its own
   track above the row, the sense amplifier carried 60 to 70 fF of wiring on
   x, xb, en and the outputs. Its enable came 1.5 ns late and no compare
   decided inside its window. Fix: the amplifier is folded into three rows
   (timing, decision and output, latch), its gates rise on Metal4 away from
   their own drains, and the enable and fire chains, which were delays sized
   for the schematic, are cut to two gates each and sized for 10 to 15 fF of
   wiring a node.

8.2 Sense amplifier biased to one side
   With equal inputs the drawn latch always set out. x carried 14.3 fF and
   xb 16.3 fF, because xb's track lay next to the reset strobe, every gate
   contact sat right of its device whatever the mirror, and the precharge
   strobe ran beside RBL only (1.84 against 0.28 fF). Fix: mirrored devices
   take their gate contact on the outer side, x and xb come down on lines
   mirrored about the latch's middle with en between them and free pitches
   beside their tracks, and the precharge strobe's track lies between RBL and
   RBLR. The sense_dev bench at ss then read every compare right.

8.3 Write word line 2.5 times slower extracted
   The word-line driver, one 38 um row, put 10 to 16 fF of wiring on each of
   its inner nodes. The word line took 2.9 ns to 90 % of VHV at tt against
   1.1 ns in the schematic, rose after the segment precharge, and was still
   high when the write bitline was cleared, so L2 lost 54 mV in the write.
   Fix: the row gate sits beside the shifter's pull-downs and the output
   stage where the n and p groups meet, the row gate, shifter and output
   stage are twice as wide, and the write steps that wait for the word line
   are longer (2.8 ns up and 2.0 ns down at ss). The driver reaches 90 % of
   VHV in 1.7 ns at tt and 2.3 ns at ss.

8.4 Middle reference late at the first compare
   R12 settled 0.75 ns after the share, when the first compare had already
   started, because the middle line's share gate goes through a NAND and an
   inverter of minimum size into 30 fF of wiring. Fix: the generator's gates
   are sized for their drawn loads, and each reference line's devices nest
   about one edge of the row, which also cut the middle line from 26 to
   15 fF.

8.5 Lines of the core shorted to the sense amplifier
   The write bitline, the reference lines and the precharge strobe crossed
   the sense amplifier in Metal4, which the folded amplifier uses for its
   own lines. Fix: lines cross the amplifier in Metal5 and come down on a
   free pad, and the latch row, where the read bitlines land, is the
   amplifier's top row.

8.6 Levels moved by the drawn wiring
   On the extracted core every level and reference came out 50 to 190 mV
   below its target at tt, because the segments, the write bitline and the
   reference lines carry the drawn wiring. The allocation is calibrated
   again on the levels that the extracted column writes (make calibrate).


8.7 Extracted read path leans against the data cell
   On the extracted column every compare with the cell above its reference
   by about 100 mV or less read 0 at tt (levels bench, 1.2 V: L2 at 0.85 V
   against R12 at 0.75 V, and L1 at 0.64 V against R01 at 0.54 V), while
   the same netlists simulated as schematics read all right. Before the
   latch fired, RBLR fell faster than RBL although the cell was the stronger
   side. Two causes were found. The dummy cell's bitline track lay beside
   its reset strobe, so the sixteen data-row dummies coupled 30 fF of the
   precharge edge into RBLR (1.87 fF each), and the dummy was half as wide
   as the gain cell, so RBL carried 20 fF more wiring. Fix: the dummy spans
   the cell's width, its bitline has the cell's neighbours and the strobe's
   track lies three pitches away (0.03 fF), and the lines now carry 94 and
   99 fF. The first compare then read right.

8.8 Second compare started from unequal bitlines
   With the first fix in place, L2 against R23 still read 1 at tt. The lines
   left compare 1 near 0 V and the 0.3 ns precharge between the compares
   brought them back only to 0.55 V with the drawn wiring, RBL lower than
   RBLR because the held row keeps its cell on RBL. Fix: the precharge
   between the compares lasts 1.2 ns at ss (timer element r5), and the
   precharge pair is 10 um wide.

8.9 Reads returned wrong with every compare right
   On the extracted core at fs, and in several mismatch samples at ss, every
   compare decides on the right side, but the bits that the sequencer
   registers are wrong (row 10's L2 read as 01 at fs), and in some ss samples
   no read is made at all. The access timer is still a schematic, with its
   own mismatch, and its read and write steps were lengthened for the drawn
   core (sections 8.3 and 8.8). Two causes were found. The benches ran at
   10 ns (section 8.12), so a slow write overran its period and the next
   read started late or as a write. And at ss the extracted sense amplifier
   decided L2 against R12 about 1.9 ns into a 2.1 ns compare, so bit 1's
   latch closed before the decision reached it and compare 2 took R01 in
   place of R23. Fix: the benches run at 12 ns, both compares last about
   2.6 ns at ss (timer elements r4 and r7), the precharge between them
   1.8 ns (r5), and the write share 2.5 ns (w3), because at ss the storage
   node still rose by 40 mV a ns when the word line fell.

8.10 Whole core extracted leans against the data cell again
   The leaves extracted one by one, with the lines between them as loads
   from cells/core_wires.spice, read every compare right at tt and ss, but
   the whole core extracted with its own routing (core_levels, CI run of
   22 December 2026, commit 50b6bf5) reads L1 against R01 and L2 against R12
   wrong at every corner. The wire-load include was a geometric estimate,
   area and perimeter to substrate, and it gave as little as a fifth of what the
   whole core's extraction puts on the lines (RBL 16 against 92 fF of
   routing, the row word lines 5 against 16 fF), because the side coupling
   to the vss shields and to the neighbouring lines was missing. The leaf
   benches therefore wrote and read a lighter column than the one drawn.
   The whole-core bench, on the other hand, added the same wire loads a
   second time on top of the extraction, which holds them already, so it
   wrote L1 and L2 60 and 80 mV low at tt and slowed the bitlines.
   Fix: make wires now takes each line's wiring from the whole core's
   extraction less the leaves' own (python/domgain/core_wires.py), the
   whole-core bench sets the column's wiring parameter to 0 so that only
   the row lines over the other columns and the timer's strobes are added,
   and the levels are calibrated on the leaf benches with those loads.

8.11 Read bitlines slowed by their shields
   With the real wiring loads, RBL and RBLR carried about 180 fF each, 98 fF
   of it to the two vss shields that ran beside each line in Metal4 at
   0.5 um, and the whole-core bench counted them twice (section 8.10). Fix:
   both bitlines run in Metal5 over their own column, with one vss line in
   Metal4 1 um beside each, which brings the lines to 114 and 104 fF. The
   precharge strobe runs midway between the pair, so the routing adds
   within 0.5 fF of the same coupling to each line.

8.12 Column benches clocked at 10 ns
   The rated period was raised to 12 ns in the tester and the cycle search,
   but the three d_cosim tops (cosim_rtl, cosim_cells and stimulus) still
   passed their own default of 10 ns to the tester, so the pattern, levels,
   retention, disturb and power benches ran at 10 ns. At ss a write of about
   11 ns then overran its period and the next read was started as a write
   or not at all (section 8.9). The unit tests run the tester on its own at
   12 ns and did not see it. Fix: the tops default to 12 ns.

8.13 Pattern and retention benches past their time-outs
   At the 12 ns period, with every bench of the configuration started at
   once, the pattern and retention parts outnumbered the cores three to one,
   and each part ran for more than the benches' 40-minute time-out (signoff
   run in a clean clone, 23 December 2026, commit 2407ae2). Each extracted
   finger was simulated as a device of its own: the 33 fingers of each
   source-line driver's wide half alone were a quarter of the column's
   devices. Fix: make merged joins the parallel fingers of each device in
   the extraction (python/domgain/merge_fingers.py), which halves the
   core's device count, and the long benches have time-outs of 60 to 100
   minutes.

8.14 Row's source line late against the first compare
   On the drawn core extracted, with the shipped gate-level sequencer as
   cells (runs of 23 December 2026), the selected row's RSL crossed VDD/2
   after compare 1 had started: about 50 ps after the amplifier's enable at
   tt and 1.20 V, 175 ps at ss and 240 ps at tt and 0.96 V. The reference
   cell's current therefore starts before the read cell's. At tt and 0.96 V
   both bitlines were pulled low from the reference side before the cell's
   current arrived, and compare 1 read an L2 as 01 although the cell lay
   90 mV above R12; at ss with bcs passives an L1 was read as L0 and an L2
   as 01; in margin mode an L2 cell returned CMP 0 with the forced line 60
   to 80 mV below it. Fix: none yet; margin mode, read_0v96 with the
   gate-level sequencer and crossing_ss_bcs are written down as failing
   among the results and in the pending list.
