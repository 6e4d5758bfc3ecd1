# ==========================================================================
# Makefile    build, simulate and sign off the modulator macro
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/modulator.toml

.PHONY: all run test pytest signoff pending venv clean trim-loop crossings

all: test

# --------------------------------------------------------------------------
# Python environment for the measurement code
# --------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# --------------------------------------------------------------------------
# Modulator at the typical corner, three DC inputs
# --------------------------------------------------------------------------
run: venv
	signoff sim $(CONFIG) modulator --corner tt --out build/run
	@for log in build/run/spec/modulator/tt_vin_*/post.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -h '^mean' $$log)"; \
	done

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------
test: pytest signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# The pending list is printed whatever the verdict.
signoff: venv
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# --------------------------------------------------------------------------
# Records outside CI
# --------------------------------------------------------------------------
# Offset of the running modulator at vin = 0 against the trim code, beside
# the trip points of ota1_dc, at tt.
trim-loop: venv
	mkdir -p build
	set -o pipefail; $(VENV)/bin/python benches/trim_loop.py | tee build/trim_loop.txt

# Each block's shortest bench at the crossings of benches/crossings.toml.
CROSSINGS        := ss_cold_lowrc,ff_hot_low
CROSSING_BENCHES := ota1_dc ota1_loop ota2_loop int1_step modulator

crossings: venv
	mkdir -p build/crossings
	set -o pipefail; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings/runs | tee build/crossings/summary.txt

clean:
	rm -rf build $(VENV)
