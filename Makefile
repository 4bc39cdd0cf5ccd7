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
LEFS := $(LAYOUTS:$(BUILD)/gds/%.gds=$(BUILD)/lef/%.lef)

.PHONY: all venv netlist layout lef signoff test unit pending clean
.DELETE_ON_ERROR:

all: netlist layout lef signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

layout: $(LAYOUTS)

lef: $(LEFS)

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

# lef/ holds a committed copy of each, which signoff's rebuilt check compares
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds layout/lef.py $(VENV)/.installed
	mkdir -p $(@D)
	$(PYTHON) layout/lef.py $< $@

# sign off every configuration; OPEN and PASS exit 0, FAIL and ERROR do not
signoff: netlist layout lef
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
	PYTHONPATH=. $(PYTHON) -m pytest -q -n 2 --dist loadfile --durations=10 tests; \
	echo "== unit tests took $$(( $$(date +%s) - start )) s"

# behavioural models through the pattern, with the Debian Icarus Verilog and not the one on PATH
IVERILOG ?= /usr/bin/iverilog
VVP ?= /usr/bin/vvp
MODELS := verilog/rhsp16t.v verilog/sense_amp.v verilog/sram8x8.v

.PHONY: model

# any compiler message fails the target, since a warning-free build is part of the check
model:
	mkdir -p $(BUILD)/verilog
	@echo "== compile $(MODELS)"
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/verilog/sram8x8.vvp $(MODELS) > $(BUILD)/verilog/models.iverilog.log 2>&1 \
		|| { cat $(BUILD)/verilog/models.iverilog.log >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/verilog/sram8x8_pattern_tb.vvp $(MODELS) verilog/sram8x8_pattern_tb.v \
		> $(BUILD)/verilog/pattern.iverilog.log 2>&1 || { cat $(BUILD)/verilog/pattern.iverilog.log >&2; exit 1; }
	cat $(BUILD)/verilog/models.iverilog.log $(BUILD)/verilog/pattern.iverilog.log >&2
	! [ -s $(BUILD)/verilog/models.iverilog.log ] && ! [ -s $(BUILD)/verilog/pattern.iverilog.log ] \
		|| { echo "== iverilog printed warnings" >&2; exit 1; }
	@echo "== run the pattern testbench"
	$(VVP) -n $(BUILD)/verilog/sram8x8_pattern_tb.vvp > $(BUILD)/verilog/sram8x8_pattern.log
	PYTHONPATH=. $(PYTHON) -m hoist.model_check $(BUILD)/verilog/sram8x8_pattern.log

unit: model

# datasheets from the last whole signoff run of each block
.PHONY: datasheet check-datasheets

datasheet: $(VENV)/.installed
	for block in $(CELLS) $(ARRAY); do \
		PYTHONPATH=. $(PYTHON) doc/make_datasheet.py $$block; \
	done

# check every block even after one fails, so one CI run names every stale sheet
check-datasheets: $(VENV)/.installed
	failed=0; \
	for block in $(CELLS) $(ARRAY); do \
		PYTHONPATH=. $(PYTHON) -m hoist.datasheet_check $$block || failed=1; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf $(BUILD)
