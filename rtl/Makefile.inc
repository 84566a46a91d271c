# rtl/Makefile.inc: cal_ctrl build and checks. Included from the project Makefile;
# paths are ROOT-relative, outputs go under BUILD (out of tree).
#
#   make cosim       d_cosim library build/cosim/cal_ctrl_cosim.so (Verilator via vlnggen)
#   make ctrl        self-checking bench and reset test (Icarus): failures, unknown_outputs
#   make ctrl-cosim  block deck benches/blocks/ctrl_cosim_tb.sp on the library

ROOT  ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD ?= $(ROOT)/build

CTRL_SRC       := $(ROOT)/rtl/cal_ctrl.sv $(ROOT)/rtl/cal_ctrl_cosim.sv
CTRL_COSIM_DIR := $(BUILD)/cosim
CTRL_COSIM_LIB := $(CTRL_COSIM_DIR)/cal_ctrl_cosim.so
CTRL_RUN_DIR   := $(BUILD)/ctrl

.PHONY: cosim ctrl ctrl-cosim

cosim: $(CTRL_COSIM_LIB)

# vlnggen names the library after its first *.v argument; given *.sv sources it writes
# ".so", renamed here. ngspice exits 0 even when Verilator fails, so the library's
# presence is the check.
$(CTRL_COSIM_LIB): $(CTRL_SRC)
	rm -rf $(CTRL_COSIM_DIR)/_obj_dir $(CTRL_COSIM_DIR)/.so $@
	mkdir -p $(CTRL_COSIM_DIR)
	cd $(CTRL_COSIM_DIR) && ngspice vlnggen $(CTRL_SRC) > vlnggen.log 2>&1
	@test -f $(CTRL_COSIM_DIR)/.so || { tail -20 $(CTRL_COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(CTRL_COSIM_DIR)/.so $@

ctrl:
	CTRL_BUILD=$(CTRL_RUN_DIR) ROOT=$(ROOT) sh $(ROOT)/benches/ctrl/run.sh

# $ROOT in the deck is the project root; the library is taken from BUILD.
ctrl-cosim: $(CTRL_COSIM_LIB)
	mkdir -p $(CTRL_RUN_DIR)
	sed -e 's|$$ROOT/build|$(BUILD)|g' -e 's|$$ROOT|$(ROOT)|g' \
	    $(ROOT)/benches/blocks/ctrl_cosim_tb.sp > $(CTRL_RUN_DIR)/ctrl_cosim_tb.sp
	cd $(CTRL_RUN_DIR) && ngspice -b ctrl_cosim_tb.sp > ctrl_cosim_tb.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' $(CTRL_RUN_DIR)/ctrl_cosim_tb.log
