# hydrant-lna build

ROOT  := $(abspath .)
BUILD := $(ROOT)/build
CELLS := lna_core lna_input bias_mirror trim_dac pkdet strongarm por
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= $(shell nproc)
LONG := $(BUILD)/long
RECORD := $(PYTHON) benches/long/record.py
COMMIT := git describe --always --dirty=' with uncommitted changes'

MODEL := $(BUILD)/model/hydrant_lna.osdi

.PHONY: all netlists layout model python sim test pytest signoff pending clean phases mismatch reenable crossings model-cal model-sweep curves blocks pkdet-corners
all: netlists cosim layout model

include rtl/Makefile.inc

netlists: $(NETLISTS)

# Compile the Verilog-A model for ngspice's OSDI
model: $(MODEL)

$(MODEL): model/hydrant_lna.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

# xschem needs its user folder; 'undo_type memory' lets parallel runs coexist. The
# symbol gives the subcircuit's pin order, so it is a prerequisite too.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/netlist -N $*.spice $< > $(BUILD)/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat $(BUILD)/netlist/$*.log; echo "no .subckt $* in $@"; exit 1; }

# Block benches of the detector pair, the comparator and the bias start-up, at typical; the
# kit's paths come from $PDK_ROOT into build/blocks/corners.lib
BLOCKS := $(BUILD)/blocks
$(BLOCKS)/corners.lib: benches/blocks/corners.lib.in
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must name the folder that holds sky130A"; exit 1; }
	@mkdir -p $(BLOCKS)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|g' $< > $@

# ngbehavior=hsa, as signoff sets it: the kit's xschem symbols put m=1 on every poly
# resistor, which otherwise overrides the model's own m=0.5 and doubles its capacitance.
blocks: netlists $(BLOCKS)/corners.lib
	@set -e; for bench in strongarm_tb pkdet_tb startup; do \
	  echo "== $$bench"; \
	  ngspice -D ngbehavior=hsa -b benches/blocks/$$bench.sp > $(BLOCKS)/$$bench.log 2>&1 || { tail -20 $(BLOCKS)/$$bench.log; exit 1; }; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(BLOCKS)/$$bench.log || { tail -20 $(BLOCKS)/$$bench.log; exit 1; }; \
	done

# The detector pair's block bench at the four sign-off corners, each with its corner's
# section, supply, temperature and tone (as the bench's header gives them), side by side
PKDET_CORNERS := tt:1.8:27:98m ss_cold:1.62:-20:110m ss_hot:1.62:85:81m ff_cold:1.98:-20:116m
pkdet-corners: netlists $(BLOCKS)/corners.lib
	@set -e; for c in $(PKDET_CORNERS); do \
	  set -- $$(echo $$c | tr : ' '); name=$$1; vd=$$2; temp=$$3; amp=$$4; \
	  sed -e "s/^\.param vd=.*/.param vd=$$vd/" -e "s/^\.param amp=.*/.param amp=$$amp/" \
	      -e "s/^\.temp .*/.temp $$temp/" -e "s|^\.lib build/blocks/corners.lib tt$$|.lib build/blocks/corners.lib $$name|" \
	      benches/blocks/pkdet_tb.sp > $(BLOCKS)/pkdet_tb_$$name.sp; \
	  ngspice -D ngbehavior=hsa -b $(BLOCKS)/pkdet_tb_$$name.sp > $(BLOCKS)/pkdet_tb_$$name.log 2>&1 & \
	done; wait
	@for c in $(PKDET_CORNERS); do name=$${c%%:*}; echo "== pkdet_tb $$name"; \
	  grep -q '^k_clamped = ' $(BLOCKS)/pkdet_tb_$$name.log || { tail -20 $(BLOCKS)/pkdet_tb_$$name.log; exit 1; }; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(BLOCKS)/pkdet_tb_$$name.log; done

# Install the measurement package that the benches' post scripts run
python:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e .
	$(PYTHON) -c 'import hydrant.noise, hydrant.rf, hydrant.tone, hydrant.wave, skrf; print("python packages: ok")'

sim: all python
	signoff sim signoff/hydrant_lna.toml cal --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	$(MAKE) all
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

# Long runs, outside CI: each records its figures, failures too, in doc/runs/, so a failed
# simulation does not stop the target before its record
phases: all python
	rm -rf $(LONG)/phases
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/phases.commit
	-signoff sim benches/long/long.toml cal --corner tt,ss_hot --samples 0 --at tone_phase=0,45,90,135,180,225,270,315 -j $(JOBS) --out $(LONG)/phases
	@mkdir -p doc/runs
	$(RECORD) phases "make phases" --commit "$$(cat $(LONG)/phases.commit)" $(LONG)/phases/spec > doc/runs/phases.md

mismatch: all python
	rm -rf $(LONG)/mismatch_tt $(LONG)/mismatch_ss_cold $(LONG)/mismatch_ss_hot
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/mismatch.commit
	-signoff sim benches/long/long.toml cal --corner tt --samples 24 -j $(JOBS) --out $(LONG)/mismatch_tt
	-signoff sim benches/long/long.toml cal --corner ss_cold --samples 8 -j $(JOBS) --out $(LONG)/mismatch_ss_cold
	-signoff sim benches/long/long.toml cal --corner ss_hot --samples 16 -j $(JOBS) --out $(LONG)/mismatch_ss_hot
	@mkdir -p doc/runs
	$(RECORD) mismatch "make mismatch" --commit "$$(cat $(LONG)/mismatch.commit)" $(LONG)/mismatch_tt/spec \
	  $(LONG)/mismatch_ss_cold/spec $(LONG)/mismatch_ss_hot/spec > doc/runs/mismatch.md

# Drop en for 100 ns, 1.1 us after its first rise, in the middle of the trim search
reenable: all python
	rm -rf $(LONG)/reenable
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/reenable.commit
	-signoff sim benches/long/long.toml cal --corner tt --samples 0 --at en_drop=1.2e-6 --at t_run=4.9e-6 --out $(LONG)/reenable
	@mkdir -p doc/runs
	$(RECORD) reenable "make reenable" --commit "$$(cat $(LONG)/reenable.commit)" $(LONG)/reenable/spec > doc/runs/reenable.md

# The s11 and cal benches at the crossings, then the RC check of the RF path there
CROSSINGS := x_ss_cold,x_ff_hot_lv,x_ss_lowrc,x_ff_highrc
crossings: all python
	rm -rf $(LONG)/crossings $(LONG)/crossings_rc
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/crossings.commit
	-signoff sim benches/long/long.toml s11 cal --corner $(CROSSINGS) -j $(JOBS) --out $(LONG)/crossings
	-signoff sim benches/long/long_rc.toml rfcheck --corner $(CROSSINGS) -j $(JOBS) --out $(LONG)/crossings_rc
	@mkdir -p doc/runs
	$(RECORD) crossings "make crossings" --commit "$$(cat $(LONG)/crossings.commit)" --rc $(LONG)/crossings_rc/spec \
	  $(LONG)/crossings/spec > doc/runs/crossings.md

# The controller in d_cosim around the Verilog-A model, over path imbalance and detector
# offset, three ngspice processes at once
model-cal: all
	rm -rf $(LONG)/model_cal
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/model_cal.commit
	-$(PYTHON) benches/ctrl/model_cal.py sweep --jobs 3 --out $(LONG)/model_cal
	@mkdir -p doc/runs
	$(PYTHON) benches/ctrl/model_cal_record.py "make model-cal" --commit "$$(cat $(LONG)/model_cal.commit)" $(LONG)/model_cal > doc/runs/model_cal.md

# The model at every corner: IIP3 and gain against trim code and input level
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-sweep: all python
	rm -rf $(LONG)/model
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/model.commit
	-signoff sim signoff/hydrant_lna.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out $(LONG)/model
	-$(PYTHON) -m hydrant.model sweep $(LONG)/model/sweep.csv $(MODEL_CORNERS:%=$(LONG)/model/spec/model/%)
	@mkdir -p doc/runs
	$(PYTHON) -m hydrant.model record $(LONG)/model/sweep.csv "make model-sweep" "$$(cat $(LONG)/model.commit)" > doc/runs/model_sweep.md
	$(PYTHON) doc/plot_iip3.py $(LONG)/model/sweep.csv doc/iip3.png

# The rf and s11 benches at every sign-off corner: the datasheet's curves, and their record
curves: all python
	rm -rf $(LONG)/curves
	@mkdir -p $(LONG); $(COMMIT) > $(LONG)/curves.commit; date +%s > $(LONG)/curves.start
	-signoff sim signoff/hydrant_lna.toml rf s11 --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) --out $(LONG)/curves
	@mkdir -p doc/runs
	$(RECORD) curves "make curves" --commit "$$(cat $(LONG)/curves.commit)" \
	  --note "The simulations took $$(( ($$(date +%s) - $$(cat $(LONG)/curves.start) + 30) / 60 )) minutes on $(JOBS) cores." \
	  $(LONG)/curves/spec > doc/runs/curves.md
	$(PYTHON) doc/plot_curves.py $(LONG)/curves/spec doc/curves.png "make curves, started at commit $$(cat $(LONG)/curves.commit)"

clean:
	rm -rf $(BUILD)

# Draw the core with Magic's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/lna_core.gds $(BUILD)/layout/lna_core_merged.spice

$(BUILD)/layout/lna_core.gds: layout/lna_core.tcl xschem/lna_core.sch
	@mkdir -p $(BUILD)/layout; rm -f $@
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl \
	  > $(BUILD)/layout/lna_core.log 2>&1 < /dev/null
	@grep '^lna_core:' $(BUILD)/layout/lna_core.log || true
	@test -s $@ || { tail -20 $(BUILD)/layout/lna_core.log; exit 1; }

# Extract the core flat, C only, and merge its fingers into one device each, so it simulates as fast as the schematic
$(BUILD)/layout/lna_core_merged.spice: $(BUILD)/layout/lna_core.gds $(BUILD)/netlist/lna_core.spice \
    layout/lna_core_extract.tcl layout/merge_devices.py
	@rm -f $@ $(BUILD)/layout/lna_core_flat.spice
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core_extract.tcl \
	  > $(BUILD)/layout/lna_core_extract.log 2>&1 < /dev/null
	@test -s $(BUILD)/layout/lna_core_flat.spice || { tail -20 $(BUILD)/layout/lna_core_extract.log; exit 1; }
	$(PYTHON) layout/merge_devices.py $(BUILD)/layout/lna_core_flat.spice $(BUILD)/netlist/lna_core.spice $@
