PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := pierce_amp regulator core_mirror aux_amp bias_splitter squarer
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv schematics netlist logic luts model test steady signoff clean

all: venv schematics netlist logic luts layout model

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# schematics are typed out from the device lists
schematics: $(BLOCKS:%=xschem/%.sch)

xschem/%.sch: xschem/%.dev xschem/gen_sch.py
	$(PYTHON) xschem/gen_sch.py $< $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/netlist && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: all
	$(PY) -m pytest -q tests

# typical whole-circuit bench
steady: all
	signoff sim signoff/algtick.toml steady --corner tt

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

include tools/luts.mk
include rtl/logic.mk
include flow/flow.mk
include layout/layout.mk
include model/model.mk
include tools/layout.mk

# corner crossings, run once outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings: all
	$(PY) tools/crossings.py
include tools/datasheet.mk
