PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a folder of its own
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists generated layout extracted pictures curves test pattern pattern-all-rows pin-window read-split-coupled read-split-weak-cell clean
all: netlists generated layout extracted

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

# LAYOUT
# After an error in its script Magic waits on stdin and then exits 0. Stdin is closed and the old
# GDS removed first, so that a failed run stops and leaves no GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(BUILD)/layout/array.gds $(BUILD)/layout/array_lvs.spice

$(BUILD)/layout/array.gds: layout/array.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@

# LVS schematic: the array with its leaf cells, whose .subckt lines xschem comments out
$(BUILD)/layout/array_lvs.spice: spice/array.spice $(BUILD)/cells/bitcell.spice $(BUILD)/cells/precharge.spice
	@mkdir -p $(BUILD)/layout
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/cells/bitcell.spice $(BUILD)/cells/precharge.spice > $@.tmp
	cat spice/array.spice >> $@.tmp
	mv $@.tmp $@

# DECOUPLED EXTRACTION
# The whole-macro benches simulate the array's extraction with its coupling capacitors grounded,
# which holds every net's capacitance and costs about a third less time than the coupled netlist.
extracted: $(BUILD)/layout/array_decoupled.spice

$(BUILD)/layout/array_decoupled.spice: $(BUILD)/layout/array.gds $(BUILD)/layout/array_lvs.spice scripts/decouple.py
	signoff extract signoff/array.toml array
	python3 scripts/decouple.py $(BUILD)/extracted/array.spice $@

# PICTURES
# doc/array.png and doc/bitcell.png are committed; this draws them again from the GDS.
PYTHON_EXE ?= python3
pictures: $(BUILD)/layout/array.gds
	$(PYTHON_EXE) doc/plot_layout.py

# DATASHEET CURVES
# The PNGs in doc/ are committed; this draws them again. The two whole-macro runs, about 4 GB each, go one after the other.
curves: all
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check matplotlib numpy
	signoff sim signoff/vesta_retain.toml margins --corner tt,ss,ff -j 1 --at vdd=1.0 --samples 0 --out $(BUILD)/curves/margins
	signoff sim signoff/vesta_retain.toml pattern --corner ss --at vdd=1.0 --samples 0 --out $(BUILD)/curves/pattern
	signoff sim signoff/vesta_retain.toml stress --corner tt --at vdd=1.8 --samples 0 --out $(BUILD)/curves/stress
	signoff sim signoff/vesta_retain.toml cycle --corner ss,sf -j 1 --at vdd=1.0,0.95,0.9 --samples 0 --out $(BUILD)/curves/cycle
	$(PYTHON_EXE) doc/plot_curves.py --runs $(BUILD)/curves --out doc

test:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest
	python3 -m pytest -q tests

# TYPICAL CHECKERBOARD
# signoff sim judges every row of the bench at this run's point, also rows stated at 1.0 V, and
# exits 1 on those. Its exit is kept only where it could not run, and scripts/run_rows.py judges from
# signoff's table the rows stated at tt 1.2 V, so the target passes when those hold.
pattern: all
	@echo "pattern: one whole-macro ngspice run writes and reads the checkerboard and its inverse in all 16 rows"
	@echo "pattern: at tt 1.2 V 25 C on the extracted array, about 15 CPU-minutes and 4 GB; the figures follow when it ends"
	rm -rf $(BUILD)/pattern
	status=0; signoff sim signoff/vesta_retain.toml pattern --corner tt --at vdd=1.2 --samples 0 --out $(BUILD)/pattern \
	  || status=$$?; test $$status -le 1
	@cat $(BUILD)/pattern/spec/table.md
	python3 scripts/run_rows.py signoff/vesta_retain.toml $(BUILD)/pattern --bench pattern --corner tt --at vdd=1.2

# ALL ROWS AT EVERY CORNER
# Required before a release and kept out of CI for its time. Each point, a corner and a supply, is one
# whole-macro run of about 4 GB, and JOBS of them go at once; each point is judged on the rows stated
# at it, as make pattern judges its own.
CORNERS := tt ss ff sf fs
SUPPLIES := 1.0 1.8
JOBS ?= 2
ALL_ROWS := $(BUILD)/pattern_all_rows
pattern-all-rows: all
	rm -rf $(ALL_ROWS) && mkdir -p $(ALL_ROWS)
	for corner in $(CORNERS); do for vdd in $(SUPPLIES); do echo $$corner $$vdd; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim signoff/vesta_retain.toml pattern -D rows=all --corner $$0 --at vdd=$$1 \
	    --samples 0 --out $(ALL_ROWS)/$$0_$$1 > $(ALL_ROWS)/$$0_$$1.log 2>&1; test $$? -le 1'
	status=0; for corner in $(CORNERS); do for vdd in $(SUPPLIES); do \
	  cat $(ALL_ROWS)/$${corner}_$$vdd/spec/table.md; \
	  python3 scripts/run_rows.py signoff/vesta_retain.toml $(ALL_ROWS)/$${corner}_$$vdd --bench pattern \
	    --corner $$corner --at vdd=$$vdd || status=1; \
	done; done; exit $$status

# READ SPLIT, ONE-OFF RUNS
# Two runs outside CI test the read split at fs 1.0 V 70 C. Each runs from a copy of
# the product configuration under build/read_split with the two benches added, so signoff/ keeps
# its own. The coupled copy names the raw extraction in place of the grounded one, and the grep
# stops the run if that line was not replaced.
READ_SPLIT := $(BUILD)/read_split
READ_SPLIT_BENCHES := \
  '' '[[bench]]' 'name = "solid"' 'deck = "benches/solid.sp"' \
  'post = "python3 scripts/preload.py spice/preload_checker.inc && python3 scripts/pattern.py --split --wwl --cells && python3 scripts/read_path.py macro"' \
  'minutes = 30' \
  '' '[[bench]]' 'name = "weak_column"' 'deck = "benches/weak_column.sp"' 'post = "python3 scripts/read_path.py column"'
# The sense amplifier's offset limit, 40 mV, which a weak cell's split must clear
READ_SPLIT_ROWS := \
  '' '[[spec]]' 'name = "weak_cell_split_zero"' 'about = "Split at SAE of a mismatched cell reading a zero, mean minus three sigma, against the offset limit"' \
  'figure = "weak_column.split_zero_mv"' 'min = 40' 'unit = "mV"' 'samples = 30' 'statistic = "3sigma"' \
  'corners = ["fs"]' 'at = {vdd = 1.0, temp = 70}' 'reason = "the least split of the pattern runs is at fs 1.0 V 70 C"' \
  '' '[[spec]]' 'name = "weak_cell_split_one"' 'about = "Split at SAE of a mismatched cell reading a one, mean minus three sigma, against the offset limit"' \
  'figure = "weak_column.split_one_mv"' 'min = 40' 'unit = "mV"' 'samples = 30' 'statistic = "3sigma"' \
  'corners = ["fs"]' 'at = {vdd = 1.0, temp = 70}' 'reason = "the least split of the pattern runs is at fs 1.0 V 70 C"' \
  '' '[[spec]]' 'name = "weak_cell_split_least"' 'about = "Least split at SAE of a mismatched cell over 30 samples, against the offset limit"' \
  'figure = "weak_column.split_mv"' 'min = 40' 'unit = "mV"' 'samples = 30' \
  'corners = ["fs"]' 'at = {vdd = 1.0, temp = 70}' 'reason = "the least split of the pattern runs is at fs 1.0 V 70 C"'

$(READ_SPLIT)/grounded.toml: signoff/vesta_retain.toml Makefile
	@mkdir -p $(@D)
	cp signoff/vesta_retain.toml $@.tmp
	@printf '%s\n' $(READ_SPLIT_BENCHES) $(READ_SPLIT_ROWS) >> $@.tmp
	mv $@.tmp $@

$(READ_SPLIT)/coupled.toml: $(READ_SPLIT)/grounded.toml
	sed 's#^extracted = "build/layout/array_decoupled.spice"$$#extracted = "build/extracted/array.spice"#' $< > $@.tmp
	grep -q '^extracted = "build/extracted/array.spice"$$' $@.tmp
	mv $@.tmp $@

# One solid-word read on each netlist, one after the other, as each holds about 4 GB. The bench has
# no rows, so its figures come from each run's post.log.
read-split-coupled: all $(READ_SPLIT)/grounded.toml $(READ_SPLIT)/coupled.toml
	signoff sim $(READ_SPLIT)/grounded.toml solid -j 1 --corner fs --at vdd=1.0 --samples 0 --out $(READ_SPLIT)/solid_grounded
	signoff sim $(READ_SPLIT)/coupled.toml solid -j 1 --corner fs --at vdd=1.0 --samples 0 --out $(READ_SPLIT)/solid_coupled
	cat $(READ_SPLIT)/solid_grounded/spec/solid/*/post.log $(READ_SPLIT)/solid_coupled/spec/solid/*/post.log

# The rows judge a weak cell's split against the offset limit. The table is printed either way, and
# the target keeps signoff's exit status, so a split under the limit fails it.
read-split-weak-cell: all $(READ_SPLIT)/grounded.toml
	status=0; signoff sim $(READ_SPLIT)/grounded.toml weak_column -j 2 --corner fs --at vdd=1.0 --samples 30 \
	  --out $(READ_SPLIT)/weak_cell || status=$$?; cat $(READ_SPLIT)/weak_cell/spec/table.md; exit $$status

# INPUTS HELD ONLY THROUGH THEIR STATED WINDOW
# One whole-macro run, kept out of CI: the short pattern at sf 1.0 V 0 C, whose figures set most of
# the stated setups and holds, with each input at its cycle's value only from its stated setup
# before each edge to its stated hold after it, and disturbed outside. About 6 CPU-minutes and 4 GB.
pin-window: all
	signoff sim signoff/vesta_retain.toml pin_window --corner sf --samples 0 --out $(BUILD)/pin_window

clean:
	rm -rf $(BUILD)
