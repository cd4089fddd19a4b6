# ==============================================================================
# Makefile   build, simulate and test ilium-track
# ==============================================================================

CONFIG      ?= signoff/ilium_track.toml
CORE_CONFIG ?= signoff/track_hold_core.toml
CORNER ?= tt
VENV        := build/venv

# Every Python step, the sign-off posts included, runs from the virtual
# environment, because the distribution's python3 refuses pip (PEP 668).
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps build typical test signoff check records crossings static model-records clean

all: build

include logic/logic.mk
include layout/layout.mk

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

$(VENV)/bin/python:
	python3 -m venv $(VENV)

deps: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt

build: deps cosim cells layout

# ------------------------------------------------------------------------------
# Main job: the whole macro at one corner, with its held spectrum
# ------------------------------------------------------------------------------

# signoff sim exits non-zero on a missed row. Rows are judged by signoff run,
# so here only a missing run output, caught by the plot, stops the target.
SIM := build/signoff/ilium_track.sim

typical: build
	-signoff sim $(CONFIG) track_hold --corner $(CORNER) --samples 0
	python3 scripts/plot_spectrum.py $(SIM).track_hold/spec/track_hold/$(CORNER)/track_hold.raw build/spectrum_$(CORNER).png

# ------------------------------------------------------------------------------
# Records of the design notes at the typical corner
# ------------------------------------------------------------------------------

records: build
	-signoff sim $(CONFIG) track_hold --corner tt --samples 0
	-signoff sim $(CONFIG) settle --corner tt
	-signoff sim $(CONFIG) fvf_loop --corner tt
	python3 scripts/plot_spectrum.py $(SIM).track_hold/spec/track_hold/tt/track_hold.raw doc/img/spectrum_tt.png
	python3 scripts/plot_settle.py $(SIM).settle/spec/settle/tt/settle.raw doc/img/settle_tt.png
	python3 scripts/plot_loop.py $(SIM).fvf_loop/spec/fvf_loop/tt/fvf_loop.raw doc/img/loop_tt.png
	python3 scripts/pd_branches.py

# ------------------------------------------------------------------------------
# Records outside CI: crossings and static transfer
# ------------------------------------------------------------------------------

crossings: build
	python3 scripts/records.py crossings

static: build
	python3 scripts/records.py static

# The model bench at every corner, then the model's sweeps over frequency and
# amplitude and its 4096-point spectra (doc/model_records.rst, doc/img).
model-records: build
	python3 scripts/model_records.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# The drawn core's run goes alongside the macro's, whose longest benches leave
# cores idle near their end, and its log is printed once both have ended.
check: build
	@signoff run $(CORE_CONFIG) > build/check_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); macro=$$?; \
	wait $$core; drawn=$$?; cat build/check_core.log; \
	test $$macro -eq 0 && test $$drawn -eq 0
	python3 scripts/layout_rules.py $(LAYOUT_GDS)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	python3 -m pytest -q tests

clean:
	rm -rf build
