# ============================================================================
# Makefile
# HABOC build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

.PHONY: all rtl tables benches check-benches sim test signoff clean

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
	$(SIGNOFF) sim signoff/haboc.toml channel --corner typical
	$(PYTHON) benches/measure.py decisions build/signoff/haboc.sim.channel/spec/channel/typical/channel.txt --vdd 1.2

test: rtl check-benches
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
