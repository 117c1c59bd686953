PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := thd openloop noise supply startup trim op
CORNER ?= tt
SETUP := build/.setup

.PHONY: all bench test unit sizes compare signoff sweep fit design crossings gds clean

all: bench

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# main job: every bench at one corner, then the table of results
bench: $(SETUP)
	@for bench in $(BENCHES); do \
	  signoff sim signoff/rinola.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do \
	  table=build/signoff/rinola.sim.$$bench/spec/table.md; \
	  [ -f $$table ] || { echo "no table from $$bench"; exit 1; }; \
	  tail -n +3 $$table; \
	done

# sizing method: sweeps, fits, program, then the netlists against its sizes
sweep: $(SETUP)
	$(PYTHON) -m sizing.sweep

fit: sweep
	$(PYTHON) -m sizing.fit

design: fit
	$(PYTHON) -m sizing.design

compare: $(SETUP)
	$(PYTHON) -m sizing.compare

sizes: design
	$(PYTHON) -m sizing.compare

# short benches at the crossings of the ranges, outside ci
crossings: $(SETUP)
	$(PYTHON) benches/crossings.py

# tests: unit tests, the sizes rebuilt from source, sign-off of every configuration,
# then the open items
test: unit sizes signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# drawn core, from the layout scripts and the sizes
gds: build/gds/rinola_core.gds

build/gds/rinola_core.gds: $(wildcard layout/*.py) sizing/sizes.json
	$(PYTHON) layout/core.py

clean:
	rm -rf build
