PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

DEV ?= nfet_01v8_lvt
L ?= 1
W ?= 1
CORNER ?= tt
TEMP ?= 27
DENSITY ?=
FOM_OUT ?= build/fom

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout extract layout-png schematic-png fom test pytest signoff pending crossings crossings-chain sens-check pattern-transistors pattern-compare model-sweep datasheet-runs clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits non-zero on a schematic fault but still writes a netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@test -s $@

# Magic stops a script at its first error and still exits 0, so the GDS files are checked
layout:
	@mkdir -p build/layout
	@rm -f build/layout/*.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1
	@! grep -m1 '^Error' build/layout/magic.log
	@test -s build/layout/detector.gds && test -s build/layout/ota.gds

extract: netlists layout
	signoff extract signoff/core.toml

# doc/core_layout.png, drawn by layout/png.py with KLayout in batch mode
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout doc/core_layout.png

# build/schematics/LEAF.png for every leaf, and doc/detector_schematic.png copied from the
# detector's; xschem draws PNG only on a display, so it runs under xvfb-run (Debian package xvfb)
schematic-png:
	@command -v xvfb-run > /dev/null || { echo "schematic-png: xvfb-run not found (Debian package xvfb)"; exit 1; }
	@mkdir -p build/schematics $(HOME)/.xschem
	@for leaf in $(LEAVES); do \
		rm -f build/schematics/$$leaf.png; \
		echo "xschem png xschem/$$leaf.sch"; \
		PNG_OUT=$(CURDIR)/build/schematics/$$leaf.png xvfb-run -a -s '-screen 0 1600x1200x24' \
			xschem -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
			--script $(CURDIR)/xschem/png.tcl xschem/$$leaf.sch > /dev/null || exit 1; \
		test -s build/schematics/$$leaf.png || { echo "schematic-png: no PNG for $$leaf"; exit 1; }; \
	done
	cp build/schematics/detector.png doc/detector_schematic.png

fom:
	$(PYTHON) -m biowur.fom --device $(DEV) --length $(L) --width $(W) --corner $(CORNER) --temperature $(TEMP) \
		$(if $(DENSITY),--density $(DENSITY)) --out $(FOM_OUT)

# recorded runs outside CI: doc/crossings.rst and doc/sens_check.rst; the whole
# chain's part of the crossings takes about 16 RF transients of 5 CPU minutes,
# so CROSSINGS_PART=blocks or chain (make crossings-chain) runs one part alone
CROSSINGS_PART ?= all

crossings: netlists layout
	$(PYTHON) -m biowur.crossings --part $(CROSSINGS_PART)

crossings-chain: netlists layout
	$(PYTHON) -m biowur.crossings --part chain

sens-check: netlists layout
	$(PYTHON) -m biowur.sens_check

# recorded run outside CI: the pattern on the transistors (detector and OTA
# extracted) at CORNER and POWER dBm, for the model's comparison; the figures
# are the deck's own lines
POWER ?= -36
PATTERN_RUN := $(CORNER)_$(POWER)dbm
pattern-transistors: extract
	@rm -rf build/pattern_rf/$(PATTERN_RUN)
	signoff sim pattern/pattern.toml pattern_rf --corner $(CORNER) --at pdbm=$(POWER) --out build/signoff/pattern_rf.$(PATTERN_RUN)
	@run=$$(ls -d build/signoff/pattern_rf.$(PATTERN_RUN)/spec/pattern_rf/$(CORNER)_pdbm_* | head -1); \
	test -n "$$run" && test -s $$run/pattern_rf.txt || { echo "error: no record in build/signoff/pattern_rf.$(PATTERN_RUN)"; exit 1; }; \
	grep -E '^[a-z][a-z0-9_]* = [-+.0-9eE]+$$' $$run/run.log > $$run/figures.txt; \
	names="crossings lead_max bit_errors"; \
	for k in 0 1 2 3 4 5 6 7 8; do names="$$names wake_min_$$k wake_max_$$k bq_margin_$${k}_mv"; done; \
	for k in 0 1 3 6 7 8; do names="$$names edge_delay_$${k}_us"; done; \
	for name in $$names; do \
		test "$$(grep -c "^$$name = " $$run/figures.txt)" -eq 1 || { echo "error: figure $$name missing in $$run/run.log"; exit 1; }; \
	done; \
	mkdir -p build/pattern_rf/$(PATTERN_RUN) && cp $$run/pattern_rf.txt $$run/figures.txt build/pattern_rf/$(PATTERN_RUN)/; \
	cat build/pattern_rf/$(PATTERN_RUN)/figures.txt

# recorded runs outside CI: the model over power and modulating frequency
# (doc/model_sweep.rst and two plots), and the model against the transistor
# pattern of make pattern-transistors (doc/pattern_compare.rst)
model-sweep: netlists layout
	$(PYTHON) -m biowur.model.sweep

# recorded run outside CI: the comparator on a seeded noise record at tt, on
# the transistors and in the model, and a pole ahead of the slicer
# (doc/noise_record.rst); about 3 ms of record a case, six cases
.PHONY: noise-record
noise-record: extract
	$(PYTHON) -m biowur.noise_record

pattern-compare: netlists layout
	@test -s build/pattern_rf/$(PATTERN_RUN)/pattern_rf.txt || { echo "error: no record; run make pattern-transistors CORNER=$(CORNER) POWER=$(POWER) first"; exit 1; }
	signoff sim signoff/biowur.toml model_pattern --corner $(CORNER) --out build/signoff/pattern_compare.$(CORNER)
	$(PYTHON) -m biowur.model.compare build/pattern_rf/$(PATTERN_RUN)/pattern_rf.txt \
		build/signoff/pattern_compare.$(CORNER)/spec/model_pattern/$(CORNER)/parameters.json \
		--corner $(CORNER) --power $(POWER)

# recorded run outside CI: doc/datasheet_runs.rst and its plots
datasheet-runs: netlists layout
	$(PYTHON) -m biowur.datasheet_runs

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build
