PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a folder of its own
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists generated test pattern pattern-all-rows clean
all: netlists generated

netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(BUILD)/cells -N $*.spice $<
	@test -s $@

# GENERATED NETLISTS AND STIMULUS
# Each generated file is committed beside its generator; these rules type them out again.
generated:
	python3 spice/array.py
	python3 spice/rowdec.py
	python3 spice/vesta_retain.py
	python3 scripts/stimulus.py

test:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest
	python3 -m pytest -q tests

# TYPICAL CHECKERBOARD
pattern: all
	signoff sim signoff/vesta_retain.toml pattern --corner tt --at vdd=1.2 --samples 0

# ALL ROWS AT EVERY CORNER
# Required before a release and kept out of CI for its time. Each corner's table lands in build/pattern_all_rows.
CORNERS := tt ss ff sf fs
pattern-all-rows: all
	for corner in $(CORNERS); do \
	  signoff sim signoff/vesta_retain.toml pattern -D rows=all --corner $$corner --at vdd=1.0,1.8 --samples 0 \
	    --out $(BUILD)/pattern_all_rows/$$corner || exit 1; \
	done
	cat $(BUILD)/pattern_all_rows/*/spec/table.md

clean:
	rm -rf $(BUILD)
