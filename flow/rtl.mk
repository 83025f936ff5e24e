# ==============================================================================
# rtl.mk          synthesis and logic test of sd_ctrl
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_BUILD := build/rtl

# abc hangs with TERM unset or a long TMPDIR
YOSYS_ENV := TMPDIR=/tmp TERM=$${TERM:-xterm} PDK_ROOT=$(PDK_ROOT) RTL_BUILD=$(RTL_BUILD)

.PHONY: rtl logic-test logic-test-gates

# ------------------------------------------------------------------------------
# Synthesis to kit cells
# ------------------------------------------------------------------------------

rtl: $(RTL_BUILD)/sd_ctrl.spice $(RTL_BUILD)/sd_ctrl_mixed.spice

$(RTL_BUILD)/sd_ctrl.json: rtl/sd_ctrl.sv flow/synth_sd_ctrl.tcl
	@mkdir -p $(RTL_BUILD)
	$(YOSYS_ENV) yosys -q -l $(RTL_BUILD)/yosys.log -c flow/synth_sd_ctrl.tcl

$(RTL_BUILD)/sd_ctrl.spice: $(RTL_BUILD)/sd_ctrl.json flow/json_to_spice.py
	python3 flow/json_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# The same netlist with the idle logic event-driven, for the long runs, and
# its delays at each Liberty corner beside it
$(RTL_BUILD)/sd_ctrl_mixed.spice: $(RTL_BUILD)/sd_ctrl.json flow/json_to_mixed.py flow/json_to_spice.py
	python3 flow/json_to_mixed.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL)/lib $@

# ------------------------------------------------------------------------------
# Logic testbench
# ------------------------------------------------------------------------------

# Prints exactly the two figures of the bench, so recipes stay quiet.
logic-test:
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -o $(RTL_BUILD)/sd_ctrl_tb.vvp rtl/sd_ctrl.sv rtl/sd_ctrl_tb.sv
	@vvp -n $(RTL_BUILD)/sd_ctrl_tb.vvp

# Same testbench around the synthesised netlist and the kit's cell models.
# Icarus declines the kit's edge-sensitive ifnone paths with a 'sorry' note
# each; they carry no delay here, so those notes are filtered out.
logic-test-gates: $(RTL_BUILD)/sd_ctrl.json
	@rm -f $(RTL_BUILD)/sd_ctrl_gates_tb.vvp
	@iverilog -g2012 -o $(RTL_BUILD)/sd_ctrl_gates_tb.vvp $(RTL_BUILD)/sd_ctrl.v \
		$(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
		rtl/sd_ctrl_tb.sv 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@vvp -n $(RTL_BUILD)/sd_ctrl_gates_tb.vvp
