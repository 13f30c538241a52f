SHELL := /bin/bash
PYTHON ?= python3
CELLS := capdac bpswitch tpswitch comparator bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check test signoff adc clean

all: netlists logic

include syn/logic.mk

# SCHEMATICS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:?HOME must be set}/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# MAIN JOB
adc: all
	signoff sim signoff/lastbit.toml adc_dc --corner tt

# TESTS
test: all logic-test
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: all test signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
