# ============================================================================
# Makefile     benches, model, logic and sign-off of sram16x16
# ============================================================================
CONFIG         ?= signoff/sram16x16.toml
CORNER         ?= typical
JOBS           ?= $(shell nproc)
PYTHON         ?= python3
SIGNOFF        ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build strike pattern mc wake core rails column-png model unit signoff test clean

all: build

include rtl/logic.mk

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: sequencer-vvp sequencer-cells

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------
pattern wake: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) --out build/sim/$@

# The case classes are printed even when a row is missed, and the target then
# fails with signoff's status.
strike: build
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) --out build/sim/$@ || status=$$?; \
	grep -h '^class ' build/sim/$@/spec/$@/*/run.log || { echo "strike: no case class printed" >&2; status=1; }; \
	exit $$status

mc:
	$(SIGNOFF) sim $(CONFIG) mc --corner $(CORNER) -j $(JOBS) --out build/sim/mc

# The model and its bench are not built yet; the target fails rather than pretend.
model:
	@echo "model: the Python model is not built yet (signoff/pending, model_agreement)" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Drawn column
# ----------------------------------------------------------------------------
core:
	$(KLAYOUT_PYTHON) layout/column.py build/gds

# Wiring on VDDV and VSSV of the extracted column; fails when a rail has none.
# The extraction needs an LVS match, which waits for signoff/pending.
rails: core
	$(SIGNOFF) extract signoff/column.toml column
	$(PYTHON) layout/rail_cap.py build/extracted/column.spice

column-png: core
	$(KLAYOUT_PYTHON) layout/column_png.py build/gds doc/figures

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: build core
	$(SIGNOFF) run signoff/column.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: build unit signoff

clean:
	rm -rf build
