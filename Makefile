# hydrant-lna: build, simulate and sign off.
#
#   make            netlists of the leaf cells and the controller's d_cosim library
#   make layout     the drawn core, build/layout/lna_core.gds, and its merged extraction
#   make sim        the calibration bench (whole circuit) at typical; prints its figures
#   make test       Python packages, everything from source, pytest, signoff run on each
#                   configuration in signoff/, then the pending list
#
# Tools: xschem, ngspice 45 (with vlnggen and Verilator), Icarus, python3, and the
# sign-off command `signoff`, which this project uses as it is installed.

ROOT  := $(abspath .)
BUILD := $(ROOT)/build
CELLS := lna_core lna_input bias_mirror trim_dac pkdet strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists layout sim test pytest signoff pending clean
all: netlists cosim layout

include rtl/Makefile.inc

netlists: $(NETLISTS)

# xschem needs its user folder; 'undo_type memory' lets parallel runs coexist.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/netlist -N $*.spice $< > $(BUILD)/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat $(BUILD)/netlist/$*.log; echo "no .subckt $* in $@"; exit 1; }

sim: all
	signoff sim signoff/hydrant_lna.toml cal --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test:
	$(PYTHON) -m pip install -q -e '.[test]'
	$(MAKE) all
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf $(BUILD)

# The drawn core: Magic's device generators under a short Tcl script.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/lna_core.gds $(BUILD)/layout/lna_core_merged.spice

$(BUILD)/layout/lna_core.gds: layout/lna_core.tcl xschem/lna_core.sch
	@mkdir -p $(BUILD)/layout; rm -f $@
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl \
	  > $(BUILD)/layout/lna_core.log 2>&1 < /dev/null
	@grep '^lna_core:' $(BUILD)/layout/lna_core.log || true
	@test -s $@ || { tail -20 $(BUILD)/layout/lna_core.log; exit 1; }

# Simulate the core from a flat C-only extraction with its fingers merged into one device each.
$(BUILD)/layout/lna_core_merged.spice: $(BUILD)/layout/lna_core.gds $(BUILD)/netlist/lna_core.spice \
    layout/lna_core_extract.tcl layout/merge_devices.py
	@rm -f $@ $(BUILD)/layout/lna_core_flat.spice
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core_extract.tcl \
	  > $(BUILD)/layout/lna_core_extract.log 2>&1 < /dev/null
	@test -s $(BUILD)/layout/lna_core_flat.spice || { tail -20 $(BUILD)/layout/lna_core_extract.log; exit 1; }
	$(PYTHON) layout/merge_devices.py $(BUILD)/layout/lna_core_flat.spice $(BUILD)/netlist/lna_core.spice $@
