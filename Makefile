# ==========================================================================
# Makefile    build, simulate and sign off the modulator macro
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/modulator.toml

.PHONY: all run test pytest signoff pending venv clean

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

clean:
	rm -rf build $(VENV)
