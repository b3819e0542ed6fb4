# ============================================================================
# Makefile     benches, model, logic and sign-off of sram16x16
# ============================================================================
CONFIG  ?= signoff/sram16x16.toml
CORNER  ?= typical
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all build strike pattern mc wake core model unit signoff test clean

all: build

include rtl/logic.mk

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: sequencer-vvp sequencer-cells

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------
strike pattern wake: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) --out build/sim/$@

mc:
	$(SIGNOFF) sim $(CONFIG) mc --corner $(CORNER) -j $(JOBS) --out build/sim/mc

# The model and its bench are not built yet; the target fails rather than pretend.
model:
	@echo "model: the Python model is not built yet (signoff/pending, model_agreement)" >&2
	@exit 1

# The column is not drawn yet; the target fails rather than pretend.
core:
	@echo "core: the column layout is not drawn yet (signoff/pending, column-layout)" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: build unit signoff

clean:
	rm -rf build
