# ============================================================================
# Makefile   domgain build, benches and tests
# ============================================================================

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all pattern test unit signoff venv logic cosim leakage allocation clean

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
# Benches
# ----------------------------------------------------------------------------

pattern: venv logic cosim
	signoff sim signoff/domgain.toml pattern --corner tt

# The leakage tables and the allocation are committed; these targets remake them.
DATA := python/domgain/data

leakage: venv
	mkdir -p $(DATA)
	signoff sim signoff/domgain.toml leakage --corner ff --at vdd=1.08,1.32
	cp build/signoff/domgain.sim.leakage/spec/leakage/ff_vdd_1.08/leakage.json $(DATA)/leakage_ff_1v08.json
	cp build/signoff/domgain.sim.leakage/spec/leakage/ff_vdd_1.32/leakage.json $(DATA)/leakage_ff_1v32.json
	signoff sim signoff/domgain.toml leakage --corner tt
	cp build/signoff/domgain.sim.leakage/spec/leakage/tt/leakage.json $(DATA)/leakage_tt_1v20.json

# Sensing floor from the cell_read bench at ss; margins from the read-chain
# budget; coupling and parasitics from the levels written at tt.
allocation: venv
	$(PYTHON) -m domgain.allocation $(DATA)/leakage_ff_1v08.json $(DATA)/leakage_ff_1v32.json \
	    --capacitance $(DATA)/leakage_tt_1v20.json \
	    --floor 0.4975 --read-margin 0.054 --hold-margin 0.025 --coupling 0.021 \
	    --cell-segment 29.2e-15 --reference-line 7.0e-15 --switch-node 2.6e-15 \
	    --output cells/allocation.spice

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv logic cosim
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
