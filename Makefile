PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := thd openloop noise supply startup trim
CORNER ?= tt

.PHONY: all test unit signoff bench sizes sweep fit clean

all: bench

# main job: every bench at one corner, then the table of results
bench:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/rinola.toml $$bench --corner $(CORNER) || exit 1; \
	done

# sizing method
sweep:
	$(PYTHON) -m sizing.sweep

fit:
	$(PYTHON) -m sizing.fit

sizes:
	$(PYTHON) -m sizing.design

# tests: unit tests, then sign-off of every configuration, then the open items
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
