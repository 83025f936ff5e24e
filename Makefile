# ==============================================================================
# Makefile             build, tests and sign-off of elara-sigma
# ==============================================================================

PYTHON ?= python3
export TMPDIR := /tmp
# numpy would otherwise take every core for its small transforms
export OPENBLAS_NUM_THREADS := 1

.PHONY: all test model typ typ-gates transfer signoff layout flow crossings changes clean

all: rtl layout

include flow/rtl.mk

# ------------------------------------------------------------------------------
# Drawn OTA1
# ------------------------------------------------------------------------------
# The GDS and the extraction stay in build/. The layout plot in doc/ is
# rewritten with them.

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
OTA1_SOURCES := ip/ota1.spice ip/ota1_amp.spice ip/ota1_cmfb1.spice

layout: build/extracted/ota1_open.spice

build/layout/ota1.gds: layout/ota1.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/ota1.py -rd gds=$@ -rd png=doc/ota1_layout.png

build/extracted/ota1_merged.spice: build/layout/ota1.gds $(OTA1_SOURCES) layout/merge_fingers.py
	signoff extract signoff/ota1.toml ota1 -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/ota1.spice $@

build/extracted/ota1_open.spice: build/extracted/ota1_merged.spice layout/break_loops.py
	$(PYTHON) layout/break_loops.py $< $@

# ------------------------------------------------------------------------------
# OpenROAD flow of sd_ctrl
# ------------------------------------------------------------------------------
# About 80 s on one thread, in build/flow. The logic_flow bench runs it afresh,
# so all does not.

flow:
	flow/sd_ctrl_flow.sh

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

model: all
	@echo "model at typ: block simulations through the netlist in use, then the loop,"
	@echo "a minute or two. Figures in build/signoff/modulator.sim.model/spec/table.md"
	@echo "and the command log beside the run."
	signoff sim signoff/modulator.toml model --corner typ
	$(PYTHON) doc/plots.py spectrum typ build/model_spectrum_typ.png

typ: all
	@echo "mod_dc at typ: the model's block simulations and DC run, about a minute,"
	@echo "then 222 clock cycles of the whole modulator on transistors, about 25"
	@echo "minutes on one thread. The figures print at the end and stay in"
	@echo "build/signoff/modulator.sim.mod_dc/spec/table.md, the transistor run's log in"
	@echo "build/signoff/modulator.sim.mod_dc/spec/mod_dc/typ/transistors/run.log."
	signoff sim signoff/modulator.toml mod_dc --corner typ

signoff: all
	signoff run signoff/ota1.toml
	signoff run signoff/modulator.toml

# ------------------------------------------------------------------------------
# Whole-circuit runs outside CI
# ------------------------------------------------------------------------------
# The transfer runs its five inputs side by side, so each corner takes five
# threads.

TRANSFER_CORNERS ?= typ,slow_cold

transfer: all
	@echo "DC transfer at $(TRANSFER_CORNERS): five inputs of 60 cycles after release,"
	@echo "five threads a corner, about 20 minutes."
	signoff sim flow/long_runs.toml transfer --corner $(TRANSFER_CORNERS) -j 2 --out build/transfer
	$(PYTHON) doc/plots.py transfer build/transfer doc/transfer.png

typ-gates: all
	@echo "mod_dc at typ with every kit cell of sd_ctrl on transistors, about 40 minutes"
	@echo "on one thread. Figures in build/typ_gates/spec/table.md."
	signoff sim flow/long_runs.toml mod_dc_gates --corner typ --out build/typ_gates

# ------------------------------------------------------------------------------
# Crossings outside CI
# ------------------------------------------------------------------------------

CROSSING_BENCHES := bias_op ota1_op ota1_noise ota2_op comp_delay clk_edges int1_step int2_step \
                    int1_loop ota1_cm_loop int2_loop ota2_cm_loop int1_sample
CROSSING_CORNERS := fast_hot_low,fast_passives_slow,slow_passives_fast

# A missed row is recorded, not stopped on.
crossings: all
	-signoff sim flow/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	$(PYTHON) flow/crossings_table.py build/crossings/spec/table.md doc/crossings.md

# ------------------------------------------------------------------------------
# Reference-design comparisons outside CI
# ------------------------------------------------------------------------------

CHANGE_BENCHES := change_stage1 change_cmfb change_input_cm change_comp change_comp_step change_bias
CHANGE_CORNERS := typ,slow_hot,slow_cold,fast_cold

changes: all
	signoff sim flow/changes.toml $(CHANGE_BENCHES) --corner $(CHANGE_CORNERS) -j 2 --out build/changes
	$(PYTHON) flow/changes_table.py build/changes/spec doc/changes.md

clean:
	rm -rf build
