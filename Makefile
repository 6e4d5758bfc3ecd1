# ==========================================================================
# Makefile    build, simulate and sign off the modulator macro
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/modulator.toml

.PHONY: all run test pytest signoff pending reset-leak venv clean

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
# Open reset switches at 125 C, three process corners
# --------------------------------------------------------------------------
reset-leak:
	signoff sim $(CONFIG) reset_leak --corner ss_hot --out build/reset_leak/ss
	signoff sim $(CONFIG) reset_leak --corner tt --at temp=125 --out build/reset_leak/tt
	signoff sim $(CONFIG) reset_leak --corner ff_cold --at temp=125 --out build/reset_leak/ff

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
