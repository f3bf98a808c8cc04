# ==============================================================================
# Makefile : WISP-RAIL build, tests and sign-off
# ==============================================================================

CONFIG       := signoff/wisp_rail.toml
RECORDS      := signoff/records/records.toml
JOBS         ?= 4
CROSSED      := ss_cold_fast_passives,ss_cold_passives_reversed,ss_hot_passives_reversed,ff_cold_passives_reversed,ff_hot_low_supply,ff_hot_low_supply_passives_reversed
SWEEP        := 0.2m,0.5m,0.8m,1.1m,1.4m,1.7m,2.0m,2.3m,2.6m,2.9m,3.2m,3.5m,3.8m,4.1m,4.4m,4.7m,5.0m
BUILD        := build
COSIM        := $(BUILD)/cosim/wisp_ctrl_cosim.so
RTL          := rtl/wisp_clock_gate.sv rtl/wisp_ctrl.sv rtl/wisp_ctrl_cosim.sv
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL_LIB  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SIGNOFF      ?= signoff
TCLSH        ?= tclsh
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT       := $(BUILD)/layout/pda_comparator.gds
PICTURE      := doc/pda_comparator_layout.png
FLOW_SOURCES := rtl/wisp_clock_gate.sv rtl/wisp_ctrl.sv $(wildcard flow/*)
ROUTED       := $(BUILD)/flow/results/ihp-sg13g2/wisp_ctrl/base
DELAY        := $(BUILD)/controller_delay.inc
CELLS        := $(BUILD)/controller/wisp_ctrl_cells.spice

.PHONY: all cosim lint controller flow cells layout png test loop spread trace sweep mismatch crossed signoff plots clean

all: lint cosim flow cells layout

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

lint: $(BUILD)/lint.ok

$(BUILD)/lint.ok: $(RTL)
	@mkdir -p $(BUILD)
	verilator --lint-only -Wall --top-module wisp_ctrl_cosim $(RTL)
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(TYPICAL_LIB); read_slang $(RTL) --top wisp_ctrl_cosim; synth -top wisp_ctrl_cosim; stat" > $(BUILD)/synth.log
	@touch $@

cosim: $(COSIM)

# vlnggen names its library after a plain .v source, and these sources are
# SystemVerilog, so it writes a bare .so, which is renamed once built.
$(COSIM): $(RTL)
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $(BUILD)/cosim/.so || (cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1)
	mv $(BUILD)/cosim/.so $@

# testbench on the loop model and the reset check, as the sign-off runs them
controller:
	$(TCLSH) scripts/controller_bench.tcl $(BUILD)/controller_bench

# ------------------------------------------------------------------------------
# Controller flow and cell netlist
# ------------------------------------------------------------------------------
# The flow writes the routed slow CLKC to EN delay that d_cosim takes, so it
# runs before any loop bench. The cell netlist is the quiescent bench's
# controller.

flow: $(DELAY)

$(DELAY): $(FLOW_SOURCES) scripts/controller_flow.tcl
	$(TCLSH) scripts/controller_flow.tcl flow

cells: $(CELLS)

$(CELLS): $(DELAY) scripts/controller_netlist.tcl
	$(TCLSH) scripts/controller_netlist.tcl $(ROUTED)/6_final.v $(ROUTED)/6_final.spef \
	    $(STDCELL)/spice/sg13g2_stdcell.spice $@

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

# Datasheet curves from the spec folder of a finished signoff run of the
# regulator, by default the one that make signoff leaves. The script needs
# matplotlib, which the sign-off does not.
PLOT_PYTHON ?= python3
PLOT_RUN    ?= $(BUILD)/signoff/wisp_rail/spec

plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py $(PLOT_RUN) doc/plots

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test:
	$(TCLSH) tests/run_tests.tcl

# whole loop at the typical corner, printing VOUT and the code
loop: cosim flow
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# unit current spread of the power array, bare and ballasted
spread:
	for corner in ss_hot ss_cold ff_cold; do $(SIGNOFF) sim $(CONFIG) power_array --corner $$corner || exit 1; done

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------
# Longer than CI allows. Each leaves spec/table.md and spec/values.csv in its
# folder under build/records, and the design notes record what they gave.

# 5 mA code trace at tt and ff_cold, in trace.txt of each run folder
trace: cosim flow
	$(SIGNOFF) sim $(RECORDS) loop_5m --corner tt,ff_cold --samples 0 -j 2 --out $(BUILD)/records/trace

# load from 0.2 to 5 mA at ff_cold, worst ripple and codes
sweep: cosim flow
	$(SIGNOFF) sim $(RECORDS) loop_5m --corner ff_cold --at iload=$(SWEEP) --samples 0 -j $(JOBS) --out $(BUILD)/records/sweep

# 5 mA loop and divider ratio with mismatch, five fixed seeds
mismatch: cosim flow
	$(SIGNOFF) sim $(RECORDS) loop_5m feedback_divider --corner tt,ss_hot,ff_cold --samples 5 -j $(JOBS) --out $(BUILD)/records/mismatch

# each block's shortest bench at the crossed corners
crossed: cosim flow
	$(SIGNOFF) sim $(RECORDS) comparator az_loop phase_generator power_array feedback_divider function --corner $(CROSSED) -j $(JOBS) --out $(BUILD)/records/crossed

signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
