PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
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

.PHONY: all netlists fom test pytest signoff pending clean

all: netlists

netlists: $(NETLISTS)

# xschem exits non-zero on a schematic fault but still writes a netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@test -s $@

fom:
	$(PYTHON) -m biowur.fom --device $(DEV) --length $(L) --width $(W) --corner $(CORNER) --temperature $(TEMP) \
		$(if $(DENSITY),--density $(DENSITY)) --out $(FOM_OUT)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build
