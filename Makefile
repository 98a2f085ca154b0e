# ============================================================================
# Makefile   domgain build, benches and tests
# ============================================================================

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all pattern test unit signoff venv logic cosim layout merged wires core-plot leakage allocation calibrate plots crossings clean

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_RTL := rtl/sequencer.sv rtl/sequencer_cells.sv
TESTER        := benches/tester.sv

# Tester runs, each built for both d_cosim tops. A run named after a program
# takes its defaults; the others name their program and their parameters.
RUNS     := pattern_0 pattern_1 pattern_2 pattern_3 retention_low retention_high \
            levels power cycle_read cycle_write disturb sequences
STIMULI  := retention_low retention_high

$(foreach p,0 1 2 3,$(eval program_pattern_$(p) := pattern)$(eval params_pattern_$(p) := FIRST_PASS=$(p) LAST_PASS=$(p) PRESET=1))
program_retention_low  := retention
params_retention_low   := WBL_HIGH=0
program_retention_high := retention
params_retention_high  := WBL_HIGH=1

# tester parameters of run $(1) for top $(2)
tester_params = -P'$(2).PROGRAM="$(or $(program_$(1)),$(1))"' $(foreach p,$(params_$(1)),-P$(2).$(p))

all: pattern

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# ----------------------------------------------------------------------------
# Logic: the sequencer as kit cells, and the d_cosim testers
# ----------------------------------------------------------------------------

build/logic/sequencer.spice: $(SEQUENCER_RTL) flow/synth.tcl flow/sequencer_cells_map.v python/domgain/sequencer_netlist.py | $(PYTHON)
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl
	$(PYTHON) -m domgain.sequencer_netlist build/logic/sequencer.json $(STDCELL_SPICE) $@

build/cosim/cosim_rtl_%.vvp: benches/cosim_rtl.sv $(TESTER) $(SEQUENCER_RTL)
	mkdir -p build/cosim
	iverilog -g2012 $(call tester_params,$*,domgain_cosim_rtl) -o $@ benches/cosim_rtl.sv $(TESTER) $(SEQUENCER_RTL)

build/cosim/cosim_cells_%.vvp: benches/cosim_cells.sv $(TESTER)
	mkdir -p build/cosim
	iverilog -g2012 $(call tester_params,$*,domgain_cosim_cells) -o $@ benches/cosim_cells.sv $(TESTER)

build/stimulus/%.sp: benches/stimulus.sv $(TESTER) python/domgain/stimulus.py | $(PYTHON)
	mkdir -p build/stimulus
	iverilog -g2012 $(call tester_params,$*,domgain_stimulus) -o build/stimulus/$*.vvp benches/stimulus.sv $(TESTER)
	cd build/stimulus && vvp -n $*.vvp +table=$*.txt > $*.log
	$(PYTHON) -m domgain.stimulus build/stimulus/$*.txt $@

logic: build/logic/sequencer.spice $(STIMULI:%=build/stimulus/%.sp)

cosim: $(RUNS:%=build/cosim/cosim_rtl_%.vvp) $(RUNS:%=build/cosim/cosim_cells_%.vvp)

# ----------------------------------------------------------------------------
# Layout: the column core's leaf blocks, drawn from their schematics
# ----------------------------------------------------------------------------

LEAVES := gc_cell dummy_cell ref_cell wwl_driver rwl_driver rsl_driver level_gen ref_gen \
          bl_precharge sense_amp

CORE     := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd out=build/gds

$(LEAVES:%=build/gds/%.gds) build/gds/column_core.gds &: layout/core.py $(LEAVES:%=cells/%.spice) \
        cells/column_core.spice cells/allocation.spice
	mkdir -p build/gds
	$(CORE)

# Magic extracts each finger as a device of its own; the benches simulate the
# extraction with the parallel fingers of each device merged, which halves
# the core's device count (python/domgain/merge_fingers.py).
MERGED := $(LEAVES:%=build/merged/%.spice) build/merged/column_core.spice

$(MERGED) &: $(LEAVES:%=build/gds/%.gds) build/gds/column_core.gds python/domgain/merge_fingers.py | $(PYTHON)
	mkdir -p build/merged
	signoff extract layout/extract.toml --out build/signoff/extract --to build/extract
	for cell in $(LEAVES) column_core; do \
	    $(PYTHON) -m domgain.merge_fingers build/extract/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout: $(LEAVES:%=build/gds/%.gds) build/gds/column_core.gds

# apart from layout, so that a planted layout fault builds and is left to
# the sign-off's own LVS, while signoff extract refuses to write it
merged: $(MERGED)

# The core's wire loads are committed; this target remakes them from the
# whole core's extraction less the leaves' own (python/domgain/core_wires.py).
# Only the row lines over the columns that are not drawn come from the
# layout script's geometric estimate.
wires: venv merged
	$(CORE) -rd wires=build/gds/wire_estimates.json
	$(PYTHON) -m domgain.core_wires build/extract cells/column_core.spice build/gds/wire_estimates.json \
	    cells/core_wires.spice

core-plot:
	mkdir -p build/gds doc
	$(CORE) -rd png=doc/column_core.png

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

pattern: venv logic cosim layout merged
	signoff sim signoff/domgain.toml pattern --corner tt

# The leakage tables and the allocation are committed; these targets remake them.
DATA := python/domgain/data

leakage: venv layout merged
	mkdir -p $(DATA)
	signoff sim signoff/domgain.toml leakage --corner ff --at vdd=1.08,1.32
	cp build/signoff/domgain.sim.leakage/spec/leakage/ff_vdd_1.08/leakage.json $(DATA)/leakage_ff_1v08.json
	cp build/signoff/domgain.sim.leakage/spec/leakage/ff_vdd_1.32/leakage.json $(DATA)/leakage_ff_1v32.json
	signoff sim signoff/domgain.toml leakage --corner tt
	cp build/signoff/domgain.sim.leakage/spec/leakage/tt/leakage.json $(DATA)/leakage_tt_1v20.json

# Sensing floor from the cell_read bench at ss; margins from the read-chain
# budget; parasitics from the column. The levels are placed as the sense
# amplifier sees them, and make calibrate records them at the first compare
# of a read, so no separate word-line coupling is added. The loss per read
# is the plan's budget; the disturb bench measures a little more at L3, and
# its reads_carried row checks the reserve against the measured loss.
RULES := --floor 0.4975 --read-margin 0.054 --hold-margin 0.025 --coupling 0.0 --reads 600 --disturb-per-read 0.15e-3

allocation: venv
	$(PYTHON) -m domgain.allocation $(DATA)/leakage_ff_1v08.json $(DATA)/leakage_ff_1v32.json \
	    --capacitance $(DATA)/leakage_tt_1v20.json $(RULES) \
	    --cell-segment 80.0e-15 --reference-line 25.0e-15 --switch-node 2.6e-15 \
	    --written $(DATA)/written_tt.json --output cells/allocation.spice

# Records the levels that the present sizes write at tt; the next make
# allocation trims each size by it. The pattern may read wrong while the
# sizes are off, so its verdict does not stop the recording.
calibrate: venv logic cosim layout merged
	-signoff sim signoff/domgain.toml pattern --corner tt
	$(PYTHON) -m domgain.written build/signoff/domgain.sim.pattern/spec/pattern/tt/command.log \
	    cells/allocation.spice $(DATA)/written_tt.json

# The pattern plot is taken from the typical pattern run of the last make
# test (signoff run).
plots: venv
	$(PYTHON) -m domgain.plots --leakage $(DATA)/leakage_ff_1v32.json \
	    --allocation $(DATA)/leakage_ff_1v08.json $(DATA)/leakage_ff_1v32.json $(RULES) \
	    --pattern-run build/signoff/domgain/spec/pattern/tt/part0 --output doc

# ----------------------------------------------------------------------------
# Crossings, run by hand and not by make test
# ----------------------------------------------------------------------------

# Each block's shortest bench at the corners that the supply and passive
# ranges cross. Use make -j2 at most, as each run is one ngspice process.
CROSSINGS        := ss_hv ff_low ss_bcs ff_wcs
CROSSING_BENCHES := drivers timer wwl_startup sense_dev cell_read levels

define crossing_run
.PHONY: crossing_$(1)_$(2)
crossing_$(1)_$(2): venv logic cosim layout merged
	signoff sim benches/crossings.toml $(1) --corner $(2) --out build/crossings/$(1)_$(2)
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,$(bench),$(corner)))))

crossings: $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=crossing_$(bench)_%))

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv logic cosim layout merged
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
