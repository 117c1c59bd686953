PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := thd openloop noise supply startup unity static_gain steps psrr powerdown trim model
CORNER ?= tt
SETUP := build/.setup
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib
PYTHON_EXE ?= /opt/eda/bin/python3
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
EXTRACTED := build/extracted/rinola_core_merged.spice
LEAVES := bias out_stage fb_divider
BENCH_OUT = build/bench/$(CORNER)
CURVES := build/curves
CURVE_CORNERS ?= tt,ss_cold,ff_hot
CURVE_AMPLITUDES ?= 0.0625,0.125,0.1875,0.25,0.3125,0.34375,0.359375,0.375,0.390625
CURVE_BENCHES := openloop noise supply unity steps psrr powerdown
XSCHEM_OUT ?= build/xschem

.PHONY: all bench test unit sizes compare signoff sweep fit design crossings gds extract layout-png \
	lvs-klayout shares op model distortion curves $(addprefix curves-,$(CURVE_BENCHES) thd static_gain) curves-plots \
	block-diagram spectra trim-stats xschem xschem-run xschem-check clean pdk corner

all: bench

# every target that reads the kit waits on this check, so that a wrong PDK_ROOT stops the
# build before magic or ngspice start
pdk:
	@if [ ! -d "$(PDK_ROOT)" ]; then \
	  echo "PDK_ROOT=$(PDK_ROOT) does not exist; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; \
	elif [ ! -d "$(PDK_ROOT)/ihp-sg13g2" ]; then \
	  echo "PDK_ROOT=$(PDK_ROOT) has no ihp-sg13g2 folder; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; \
	elif [ ! -f "$(KIT_MODELS)" ]; then \
	  echo "PDK_ROOT=$(PDK_ROOT) has no ngspice models in ihp-sg13g2 ($(KIT_MODELS) not found)" >&2; exit 1; \
	fi

# the corner names the bench's folder, which signoff empties first
corner:
	@case "$(CORNER)" in \
	  "" | *[/\ ]* | .*) echo "CORNER='$(CORNER)' is not a corner name (tt, ss_cold or ff_hot)" >&2; exit 1 ;; \
	esac

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# main job: every bench at one corner on the extracted leaves, each corner in its own folder,
# then the table of results. a missed row (the supply row at ff_hot, say) fails the job only
# after the table is printed
bench: corner pdk $(SETUP) extract model
	@status=0; for bench in $(BENCHES); do \
	  signoff sim signoff/rinola.toml $$bench --corner $(CORNER) --out $(BENCH_OUT)/$$bench || status=1; \
	done; \
	$(PYTHON) benches/table.py $(BENCH_OUT) $(BENCHES) || status=1; exit $$status

# sizing method: sweeps, fits, program, then the netlists against its sizes
# one blas thread, because the multi-start fits carry a thread count's last digits into the sizes
sweep fit design: export OPENBLAS_NUM_THREADS = 1
sweep fit design: export OMP_NUM_THREADS = 1
sweep fit design: export MKL_NUM_THREADS = 1
# and one openblas kernel, which otherwise follows the host's cpu
sweep fit design: export OPENBLAS_CORETYPE = Haswell

sweep: pdk $(SETUP)
	$(PYTHON) -m sizing.sweep

fit: sweep
	$(PYTHON) -m sizing.fit

design: fit
	$(PYTHON) -m sizing.design

# program against the netlists and the last sign-off run's figures
compare: $(SETUP)
	$(PYTHON) -m sizing.compare

# the program's output must be the committed sizing/sizes.json, byte for byte
sizes: design
	@mkdir -p build/sizing
	@git show HEAD:sizing/sizes.json > build/sizing/sizes.committed.json || \
	  { echo "sizes: the committed sizing/sizes.json cannot be read from git" >&2; exit 1; }
	$(PYTHON) -m sizing.unchanged build/sizing/sizes.committed.json sizing/sizes.json

# short benches at the crossings of the ranges, outside ci
crossings: pdk $(SETUP)
	$(PYTHON) benches/crossings.py

# where the transistors' distortion comes from, outside ci
distortion: corner pdk $(SETUP) extract model
	signoff sim signoff/rinola.toml distortion --corner $(CORNER) --out $(BENCH_OUT)/distortion

# tests: unit tests, the sizes and the drawn leaves rebuilt from source, sign-off of every
# configuration, the program against that run, then the open items
test: pdk unit sizes extract model xschem-run
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory compare || status=1; exit $$status

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: pdk $(SETUP) xschem
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# drawn leaves, from the layout scripts and the sizes
gds: build/gds/rinola_core.gds $(LEAVES:%=build/gds/%.gds)

build/gds/rinola_core.gds: $(SETUP) layout/core.py layout/pair.py layout/fold.py layout/dac.py layout/devices.py sizing/sizes.json
	$(PYTHON) layout/core.py

build/gds/bias.gds: $(SETUP) layout/bias.py layout/devices.py sizing/sizes.json
	$(PYTHON) layout/bias.py

build/gds/out_stage.gds: $(SETUP) layout/out_stage.py layout/devices.py sizing/sizes.json
	$(PYTHON) layout/out_stage.py

build/gds/fb_divider.gds: $(SETUP) layout/divider.py layout/devices.py sizing/sizes.json
	$(PYTHON) layout/divider.py

# magic's extraction of each leaf with its fingers merged back into the schematic's devices
extract: pdk $(EXTRACTED) $(LEAVES:%=build/extracted/%_merged.spice)

$(EXTRACTED): build/gds/rinola_core.gds netlist/rinola_core.spice netlist/fc_stage.spice netlist/trim_dac.spice | pdk
	signoff extract signoff/rinola_core.toml rinola_core
	$(PYTHON) layout/merged.py rinola_core

build/extracted/%_merged.spice: build/gds/%.gds netlist/%.spice signoff/%.toml layout/merged.py | pdk
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merged.py $*

# pictures of the drawn leaves for the documents
layout-png: pdk gds
	for cell in rinola_core $(LEAVES); do $(PYTHON_EXE) doc/layout_png.py $$cell || exit 1; done

# the kit's klayout lvs deck on every leaf, outside ci. its reader wants cdl, so the
# hand-written netlists become one file a leaf with m, r and c elements and no comments
LVS_SOURCES_rinola_core := netlist/fc_stage.spice netlist/trim_dac.spice netlist/rinola_core.spice
LVS_SOURCES_bias := netlist/bias.spice
LVS_SOURCES_out_stage := netlist/out_stage.spice
LVS_SOURCES_fb_divider := netlist/fb_divider.spice

lvs-klayout: pdk gds
	@status=0; for cell in rinola_core $(LEAVES); do \
	  $(MAKE) --no-print-directory lvs-klayout-$$cell || status=1; \
	done; exit $$status

lvs-klayout-%:
	@mkdir -p build/lvs_klayout/$*
	{ echo "* $* for the kit's klayout lvs"; \
	  cat $(LVS_SOURCES_$*) | grep -v '^\.include' \
	  | sed -E 's/ *\$$.*//; s/^x(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos)/M\1 \2 \3 \4 \5 \6/' \
	  | sed -E 's/^x(\S+) (\S+) (\S+) (\S+) (rppd|rhigh) /R\1 \2 \3 \4 \5 /' \
	  | sed -E 's/^x(\S+) (\S+) (\S+) cap_cmim /C\1 \2 \3 cap_cmim /'; } > build/lvs_klayout/$*/$*.cdl
	@# the deck's script exits 0 on a mismatch too, so the verdict is read from its log
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/gds/$*.gds --netlist=build/lvs_klayout/$*/$*.cdl \
	  --topcell=$* --run_dir=build/lvs_klayout/$* --combine_devices > build/lvs_klayout/$*/run.log 2>&1 || \
	  { tail -20 build/lvs_klayout/$*/run.log; exit 1; }
	@grep -q "Comparison mode: PASS" build/lvs_klayout/$*/run.log || \
	  { grep -E "Outcome|ERROR" build/lvs_klayout/$*/run.log; echo "$*: the kit's klayout lvs reports no match" >&2; exit 1; }
	@grep -E "Outcome" build/lvs_klayout/$*/run.log | sed -E 's/.*Outcome *\| */$*: /; s/ *\| *$$//'

# the xschem testbench netlisted in batch mode. xschem keeps its own files under HOME, so it
# gets one in the output folder and never reads the user's
xschem: pdk $(XSCHEM_OUT)/rinola_tb.spice

$(XSCHEM_OUT)/rinola_tb.spice: xschem/rinola_tb.sch xschem/rinola.sym xschem/xschemrc
	@command -v xschem >/dev/null || { echo "xschem not found: it is needed to netlist xschem/rinola_tb.sch"; exit 1; }
	@mkdir -p $(XSCHEM_OUT)/home && rm -f $@
	HOME=$(abspath $(XSCHEM_OUT))/home PDK_ROOT=$(PDK_ROOT) \
	  xschem -r -n -s -q -x --rcfile xschem/xschemrc -o $(XSCHEM_OUT) xschem/rinola_tb.sch
	@grep -q '^xdut .* rinola$$' $@ || { echo "xschem wrote no rinola instance to $@"; rm -f $@; exit 1; }
	@! grep 'IS MISSING' $@ || { echo "xschem could not find a symbol of xschem/rinola_tb.sch"; rm -f $@; exit 1; }

# the netlisted testbench run once at tt. it has no row, so signoff sim exits 0 even when
# ngspice stops, and the printed level and current are held to the benches' live window
# (benches/liveness.spice) here instead
XSCHEM_LOG = $(XSCHEM_OUT)/sim.log

xschem-run: xschem model
	signoff sim signoff/rinola.toml xschem_tb --corner tt -j 1 --out $(XSCHEM_OUT)/sim > $(XSCHEM_LOG) 2>&1; \
	  status=$$?; cat $(XSCHEM_LOG); exit $$status
	@$(MAKE) --no-print-directory xschem-check

xschem-check:
	@[ -f $(XSCHEM_LOG) ] || { echo "xschem_tb left no log $(XSCHEM_LOG)"; exit 1; }
	@awk '/^xschem_tb tt: / { found = 1; \
	    if (match($$0, /vout_v=[-0-9.e+]+/)) vout = substr($$0, RSTART + 7, RLENGTH - 7); else vout = ""; \
	    if (match($$0, /idd_ua=[-0-9.e+]+/)) idd = substr($$0, RSTART + 7, RLENGTH - 7); else idd = "" } \
	  END { if (!found || vout == "" || idd == "") { print "xschem_tb printed no vout_v and idd_ua in $(XSCHEM_LOG)"; exit 1 } \
	    if (vout + 0 < 1.4 || vout + 0 > 1.6 || idd + 0 < 450 || idd + 0 > 1400) { \
	      print "xschem_tb is not live: VOUT " vout " V, supply " idd " uA in $(XSCHEM_LOG)"; exit 1 } \
	    print "xschem_tb: VOUT " vout " V, supply " idd " uA" }' $(XSCHEM_LOG)

# behavioural model for the long records
model: build/model/rinola.osdi

build/model/rinola.osdi: model/rinola.va
	@mkdir -p build/model
	openvaf model/rinola.va -o $@

# long records on the model, outside ci: the model bench, the noise bench and the mismatch
# samples that feed them run inside each target
spectra: pdk $(SETUP) extract model
	$(PYTHON) -m records.spectra

trim-stats: pdk $(SETUP) extract model
	$(PYTHON) -m records.trim_stats

# device internals, schematic only
shares: corner pdk $(SETUP)
	signoff sim signoff/rinola.toml noise_shares --corner $(CORNER) --schematic --out $(BENCH_OUT)/noise_shares

op: corner pdk $(SETUP)
	signoff sim signoff/rinola.toml op --corner $(CORNER) --schematic --out $(BENCH_OUT)/op

# datasheet curves and characteristics from fresh runs on the extracted core, one bench after
# the other so that no more than two ngspice run at once
curves: pdk $(SETUP) extract
	@for bench in $(CURVE_BENCHES) thd static_gain; do \
	  $(MAKE) --no-print-directory curves-$$bench || exit 1; \
	done
	$(MAKE) --no-print-directory curves-plots

# a missed row also makes signoff sim exit 1, so its status goes into the record and
# doc/curves.py judges each run from its folder and the sim's log
define curve_run
	@mkdir -p $(CURVES) && rm -f $(CURVES)/$(1).run $(CURVES)/$(1).log
	@command="signoff sim signoff/rinola.toml $(1) --corner $(CURVE_CORNERS)$(2) -j 2 --out $(CURVES)/$(1)"; \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- benches netlist measure signoff layout sizing Makefile || commit="$$commit with local changes"; \
	echo "$$command"; \
	status=0; $$command > $(CURVES)/$(1).log 2>&1 || status=$$?; \
	cat $(CURVES)/$(1).log; \
	printf 'date = %s\ncommit = %s\ncommand = %s\nstatus = %s\n' "$$started" "$$commit" "$$command" $$status > $(CURVES)/$(1).run
endef

$(addprefix curves-,$(CURVE_BENCHES)): pdk
	$(call curve_run,$(@:curves-%=%))

curves-thd: pdk
	$(call curve_run,thd, --at amp=$(CURVE_AMPLITUDES))

# the nominal circuit alone, without the bench's mismatch samples
curves-static_gain: pdk
	$(call curve_run,static_gain, --samples 0)

curves-plots: block-diagram
	$(PYTHON) doc/curves.py $(CURVES) doc/plots
	$(PYTHON) doc/characteristics.py $(CURVES) doc/datasheet.rst

block-diagram:
	$(PYTHON) doc/block_diagram.py

clean:
	rm -rf build
