SHELL := /bin/bash
PYTHON ?= python3
CELLS := capdac bpswitch tpswitch comparator bias
LEAVES := capdac comparator bias bpswitch tpswitch
DRAWN := $(LEAVES) adc_analog
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout layout-plots check test signoff adc crossings model-mismatch enob datasheet clean

all: netlists layout logic

include syn/logic.mk

# SCHEMATICS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:?HOME must be set}/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# LAYOUT
# Magic reads no standard input here, so a script that stops on an error exits instead of waiting.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@ build/layout/$*.mag
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no $@"; exit 1; }
	@sed -n '/from command line/,/Generating output/{//!{/^Diagnostic: Device bounding box/!p}}' build/layout/$*.log

# The core reads the leaves' GDS and also writes its LEF, so a changed leaf always redraws it.
build/layout/adc_analog.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/adc_analog.lef: build/layout/adc_analog.gds

# LAYOUT PICTURES
# Outside CI, after make layout. The pictures in doc/ are committed.
layout-plots: layout
	@for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r doc/layout_plot.py || exit 1; done

# MAIN JOB
adc: all
	signoff sim signoff/lastbit.toml adc_dc --corner tt

# CROSSINGS
# Run outside CI. The configuration includes signoff/lastbit.toml, so it simulates the same cells and layouts.
# Each bench takes its crossings in turn, so make -j4 runs at most four simulations.
# signoff shortens its line of figures, so the deck's own printed lines are added to each log.
CROSSING_CONFIG := signoff/crossings/corners.toml
CROSSING_BENCHES := bias_startup comp_resolve droop adc_dc
CROSSINGS := ss:1.1:0 ff:1.1:70 ss:1.3:70 ss_passives_low:1.1:0 ff_passives_high:1.1:70
.PHONY: $(CROSSING_BENCHES:%=crossings-%)

crossings: $(CROSSING_BENCHES:%=crossings-%)

$(CROSSING_BENCHES:%=crossings-%): crossings-%: all
	@mkdir -p build/crossings
	@status=0; \
	for crossing in $(CROSSINGS); do \
	  IFS=: read -r corner vdd temp <<< "$$crossing"; \
	  run=build/crossings/$*-$$corner-$${vdd}V-$${temp}C; \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 -j 1 --out $$run > $$run.log 2>&1 || status=1; \
	  grep -hs '^[a-z][a-z0-9_]* = ' $$run/spec/$*/*/run.log >> $$run.log; \
	  grep -h '^row ' $$run.log || echo "$* $$corner $${vdd}V $${temp}C: no row printed, see $$run.log"; \
	done; \
	exit $$status

# MODEL UNDER MISMATCH
# CI runs three seeds. This target runs more, outside CI. Each sample characterises the model under its own seed
# and converts the 14 inputs on transistors, and the figures of every sample are added to the log, failures too.
MISMATCH_CONFIG := signoff/lastbit.toml
MISMATCH_SAMPLES ?= 5
MISMATCH_JOBS ?= 2
MISMATCH_RUN := build/mismatch/model_match

model-mismatch: all
	@mkdir -p build/mismatch
	@status=0; \
	signoff sim $(MISMATCH_CONFIG) model_match --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_RUN) > $(MISMATCH_RUN).log 2>&1 || status=1; \
	for log in $(MISMATCH_RUN)/spec/model_match/*/command.log; do \
	  echo "$$log" | tee -a $(MISMATCH_RUN).log; \
	  grep -E '^(input|largest|trip|[a-z_]+ = )' "$$log" | tee -a $(MISMATCH_RUN).log; \
	done; \
	grep -h '^row ' $(MISMATCH_RUN).log || echo "model_match: no row printed, see $(MISMATCH_RUN).log"; \
	exit $$status

# ENOB ON TRANSISTORS
# Outside CI. 16 runs at tt each convert 8 consecutive samples of one 128-sample sine, part N starting at sample 8N,
# and scripts/sine_record.py joins their codes in order. A run that printed no codes fails the target.
ENOB_CONFIG := signoff/enob/sine.toml
ENOB_PARTS := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
ENOB_JOBS ?= 8
ENOB_RUN := build/enob/adc_sine

enob: all
	@mkdir -p build/enob
	@status=0; \
	signoff sim $(ENOB_CONFIG) adc_sine --corner tt --at part=$(ENOB_PARTS) -j $(ENOB_JOBS) --samples 0 --out $(ENOB_RUN) > $(ENOB_RUN).log 2>&1 || status=1; \
	$(PYTHON) scripts/sine_record.py $(ENOB_RUN)/spec/adc_sine | tee -a $(ENOB_RUN).log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	exit $$status

# DATASHEET PLOTS
# Outside CI, after signoff run on signoff/lastbit.toml. Needs matplotlib.
datasheet:
	$(PYTHON) doc/datasheet_plots.py

# TESTS
test: all logic-test
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: all test signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
