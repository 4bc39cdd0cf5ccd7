# hoist-margin build and sign-off

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := rhsp16t sense_amp
PERIPHERY := precharge write_driver wl_driver wwl_driver
ARRAY := sram8x8
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := cells/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice) $(PERIPHERY:%=$(BUILD)/netlist/%.spice) \
	$(ARRAY:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds) $(ARRAY:%=$(BUILD)/gds/%.gds)

.PHONY: all venv netlist layout signoff test unit pending clean
.DELETE_ON_ERROR:

all: netlist layout signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem wants a HOME with .xschem, and undo in memory for parallel runs
$(BUILD)/netlist/%.spice: cells/%.sch cells/xschemrc
	mkdir -p $(BUILD)/xhome/.xschem $(@D)
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(abspath $(XSCHEMRC)) \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $< > $(BUILD)/netlist/$*.xschem.log 2>&1
	grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

$(BUILD)/gds/%.gds: layout/%.py layout/devices.py hoist/netlist.py $(BUILD)/netlist/%.spice $(VENV)/.installed
	mkdir -p $(@D)
	$(PYTHON) layout/$*.py $(BUILD)/netlist/$*.spice $@

# the array layout draws every block from its own script
$(BUILD)/gds/sram8x8.gds: layout/rhsp16t.py layout/sense_amp.py layout/column.py layout/row_driver.py

# the array netlist holds every cell below it
$(BUILD)/netlist/sram8x8.spice: $(CELLS:%=cells/%.sch) $(PERIPHERY:%=cells/%.sch) $(wildcard cells/*.sym)

# sign off every configuration; OPEN and PASS exit 0, FAIL and ERROR do not
signoff: netlist layout
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.txt; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.txt | grep -q -E '^SIGNOFF (PASS|OPEN)' \
			|| { echo "== $$config did not pass" >&2; exit 1; }; \
	done

unit: netlist layout
	start=$$(date +%s); \
	PYTHONPATH=. $(PYTHON) -m pytest -q -n 2 --dist loadfile tests; \
	echo "== unit tests took $$(( $$(date +%s) - start )) s"

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf $(BUILD)
