# ============================================================================
# Makefile
# HABOC build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

.PHONY: all rtl tables benches check-benches sim test signoff clean crossings

all: rtl tables

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: build/rtl/haboc_seq_cosim.so

build/rtl/haboc_seq_cosim.so: rtl/haboc_seq.sv rtl/haboc_seq_cosim.sv rtl/build_cosim.sh
	sh rtl/build_cosim.sh

tables:
	$(PYTHON) sizing/tables.py --out build/tables
	$(PYTHON) sizing/headroom.py --tables build/tables

benches:
	$(PYTHON) benches/gen_benches.py

# The generated testbenches are committed; this fails when they are stale.
check-benches:
	rm -rf build/benches && mkdir -p build/benches
	$(PYTHON) benches/gen_benches.py --out build/benches
	for deck in build/benches/*.sp; do cmp $$deck benches/$$(basename $$deck) || exit 1; done

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------

sim: rtl
	rm -rf build/sim
	$(SIGNOFF) sim signoff/haboc.toml channel --corner typical -j 1 --out build/sim
	$(PYTHON) benches/measure.py decisions build/sim/spec/channel/typical/channel.txt --vdd 1.2

test: rtl check-benches
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# The sequencer through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py

.PHONY: flow-plot
flow-plot: flow
	klayout -zz -rd gds=build/flow/results/ihp-sg13g2/haboc_seq/base/6_final.gds \
		-rd png=doc/plots/sequencer_layout.png -rd size=640x640 -r doc/plots/draw_layout.py

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

.PHONY: layout layout-lvs layout-rules layout-plot

KIT_PYTHON ?= $(PYTHON_EXE)
KIT_TECH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
LAYOUT_GDS := build/layout/haboc_core.gds
LAYOUT_SCHEMATIC ?= cells/haboc_core.spice

layout:
	$(PYTHON) layout/haboc_core.py --out $(LAYOUT_GDS)

# The kit's LVS exits 0 on a mismatch, so its log is read for the verdict.
layout-lvs: layout
	test -n "$(KIT_PYTHON)"
	rm -rf build/layout/lvs && mkdir -p build/layout/lvs
	$(PYTHON) layout/lvs_netlist.py $(LAYOUT_SCHEMATIC) build/layout/lvs/haboc_core.spice
	$(KIT_PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$(LAYOUT_GDS) \
		--netlist=build/layout/lvs/haboc_core.spice --topcell=haboc_core \
		--run_mode=deep --run_dir=build/layout/lvs > build/layout/lvs/run.log 2>&1
	grep -q "Congratulations! Netlists match." build/layout/lvs/haboc_core.log || \
		{ tail -n 20 build/layout/lvs/run.log; exit 1; }
	@echo "layout-lvs: haboc_core matches $(LAYOUT_SCHEMATIC)"

layout-rules: layout
	$(PYTHON) layout/rules.py $(LAYOUT_GDS)

layout-plot: layout
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/plots/layout_core.png -r doc/plots/draw_layout.py

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------

# Each block's shortest testbench at the crossings of benches/crossings.toml;
# decide covers the core at a 0.90 V common mode with 1.08 V at 105 C.
CROSSINGS       := slow_hot_low,fast_hot_low,slow_cold_bcs,fast_hot_wcs,slow_cold_high
CROSSING_BENCHES := startup ladder drivers loop delay decide

crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# ----------------------------------------------------------------------------
# Model records, outside CI
# ----------------------------------------------------------------------------

# Offset over mismatch, delay against overdrive and noise in both ranges on the
# model, with the transistor runs beside them, in build/model_records
.PHONY: model-records
model-records:
	$(PYTHON) model/records.py --out build/model_records

# ----------------------------------------------------------------------------
# Offset budget, outside CI
# ----------------------------------------------------------------------------

# Planted sources on each matched pair of the nominal schematic core
BUDGET_CELLS ?= cells

.PHONY: offset-budget
offset-budget:
	rm -rf build/offset_budget && mkdir -p build/offset_budget
	for corner in typical slow_cold; do \
		$(SIGNOFF) sim signoff/haboc.toml offset --corner $$corner --schematic --samples 0 -j 1 \
			--out build/offset_budget/base_$$corner || exit 1; done
	$(PYTHON) sizing/offset_budget.py --cells $(BUDGET_CELLS) --base 'build/offset_budget/base_{corner}' \
		--out build/offset_budget -j 2
