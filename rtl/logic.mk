# ============================================================================
# logic.mk     sequencer bench, synthesis, co-simulation model and flow
# ============================================================================
# Included by the project Makefile, which runs from the project root.

LOGIC_BUILD    := build/logic
LOGIC_RTL      := rtl/clock_gate.sv rtl/sequencer.sv
LOGIC_CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_IVERILOG := iverilog -g2012 -Wall

.PHONY: sequencer-vvp sequencer-cells logic-bench logic-bench-gates flow-figures

# ----------------------------------------------------------------------------
# Co-simulation model for d_cosim
# ----------------------------------------------------------------------------
sequencer-vvp: $(LOGIC_BUILD)/sequencer.vvp

$(LOGIC_BUILD)/sequencer.vvp: $(LOGIC_RTL) rtl/sequencer_cosim.sv
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -s sequencer_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Kit cells, typical Liberty
# ----------------------------------------------------------------------------
sequencer-cells: $(LOGIC_BUILD)/sequencer_cells.spice

$(LOGIC_BUILD)/sequencer_cells.spice: $(LOGIC_RTL) flow/synth_cells.tcl flow/cells_spice.py
	@mkdir -p $(LOGIC_BUILD)
	LOGIC_BUILD=$(LOGIC_BUILD) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth_cells.log -c flow/synth_cells.tcl
	python3 flow/cells_spice.py $(LOGIC_BUILD)/sequencer_cells.json $(LOGIC_CELLS) $@

# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------
# Each bench prints its own counter. A bench that fails to build, stops early
# or prints no counter fails the target, and nothing is printed.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $(LOGIC_BUILD)/sequencer_tb.log $(LOGIC_BUILD)/sequencer_reset_tb.log
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/sequencer_tb.vvp $(LOGIC_RTL) rtl/tb/sequencer_tb.sv
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/sequencer_reset_tb.vvp $(LOGIC_RTL) rtl/tb/sequencer_reset_tb.sv
	@vvp -n $(LOGIC_BUILD)/sequencer_tb.vvp > $(LOGIC_BUILD)/sequencer_tb.log 2>&1
	@vvp -n $(LOGIC_BUILD)/sequencer_reset_tb.vvp > $(LOGIC_BUILD)/sequencer_reset_tb.log 2>&1
	@failures=$$(grep -E '^failures = [0-9]+$$' $(LOGIC_BUILD)/sequencer_tb.log); \
	unknown=$$(grep -E '^unknown_outputs = [0-9]+$$' $(LOGIC_BUILD)/sequencer_reset_tb.log); \
	if [ $$(echo "$$failures" | grep -c .) -ne 1 ] || \
	   [ $$(echo "$$unknown" | grep -c .) -ne 1 ]; then \
	    echo "logic-bench: a bench printed no counter, see $(LOGIC_BUILD)" >&2; \
	    exit 1; \
	fi; \
	echo "$$failures"; \
	echo "$$unknown"

# Both benches again, zero delay, on the synthesised and the routed netlist.
# The cell models are written by Yosys from the typical Liberty.
LOGIC_ROUTED := $(LOGIC_BUILD)/flow/results/ihp-sg13g2/sequencer/base/6_final.v

logic-bench-gates: $(LOGIC_BUILD)/sequencer_cells.spice
	@TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $(subst /spice/sg13g2_stdcell.spice,/lib/sg13g2_stdcell_typ_1p20V_25C.lib,$(LOGIC_CELLS)); write_verilog -noattr $(LOGIC_BUILD)/kit_cell_models.v"
	@for netlist in $(LOGIC_BUILD)/sequencer_cells.v $(wildcard $(LOGIC_ROUTED)); do \
	    for bench in sequencer_tb sequencer_reset_tb; do \
	        $(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/gates_$$bench.vvp $$netlist \
	            $(LOGIC_BUILD)/kit_cell_models.v rtl/tb/sg13g2_lgcp_1.v rtl/tb/$$bench.sv 2>/dev/null || exit 1; \
	        vvp -n $(LOGIC_BUILD)/gates_$$bench.vvp > $(LOGIC_BUILD)/gates_$$bench.log 2>&1 || exit 1; \
	        echo "$$netlist $$bench: $$(grep -E '^(failures|unknown_outputs) = ' $(LOGIC_BUILD)/gates_$$bench.log)"; \
	    done; \
	done

# ----------------------------------------------------------------------------
# Stock OpenROAD flow
# ----------------------------------------------------------------------------
flow-figures:
	@python3 flow/flow_figures.py
