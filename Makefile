# ==============================================================================
# Makefile : WISP-RAIL build, tests and sign-off
# ==============================================================================

CONFIG  := signoff/wisp_rail.toml
BUILD   := build
COSIM   := $(BUILD)/cosim/wisp_ctrl_cosim.so
RTL     := rtl/wisp_ctrl.sv rtl/wisp_ctrl_cosim.sv
SIGNOFF ?= signoff
TCLSH   ?= tclsh
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT  := $(BUILD)/layout/pda_comparator.gds
PICTURE := doc/pda_comparator_layout.png

.PHONY: all cosim lint layout png test loop spread signoff clean

all: lint cosim layout

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

lint: $(BUILD)/lint.ok

$(BUILD)/lint.ok: $(RTL)
	@mkdir -p $(BUILD)
	verilator --lint-only -Wall --top-module wisp_ctrl_cosim $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL) --top wisp_ctrl_cosim; synth -top wisp_ctrl_cosim; stat" > $(BUILD)/synth.log
	@touch $@

cosim: $(COSIM)

# vlnggen names its library after a plain .v source, and these sources are
# SystemVerilog, so it writes a bare .so, which is renamed once built.
$(COSIM): $(RTL)
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $(BUILD)/cosim/.so || (cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1)
	mv $(BUILD)/cosim/.so $@

# ------------------------------------------------------------------------------
# Comparator layout
# ------------------------------------------------------------------------------

# The script takes two seconds, so it runs on every call and a patched copy
# never keeps a stale GDS.
layout:
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/pda_comparator.py -rd output=$(LAYOUT)

png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/pda_comparator_png.py -rd gds=$(LAYOUT) -rd png=$(PICTURE)

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test:
	$(TCLSH) tests/run_tests.tcl

# whole loop at the typical corner, printing VOUT and the code
loop: cosim
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# unit current spread of the power array, bare and ballasted
spread:
	for corner in ss_hot ss_cold ff_cold; do $(SIGNOFF) sim $(CONFIG) power_array --corner $$corner || exit 1; done

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
