# ==========================================================================
# Makefile    build, simulate and sign off the modulator macro
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/modulator.toml

.PHONY: all run alpha test pytest signoff pending venv clean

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
# Gain with and without the cross-coupled pair, outside CI
# --------------------------------------------------------------------------
ALPHA_CORNERS := tt ss_hot
ALPHA         := build/alpha
comma         := ,
empty         :=
space         := $(empty) $(empty)

# The copy holds the working tree as it stands, less build/ and the venv,
# which is linked so that the post scripts run in the copy.
alpha: venv
	rm -rf $(ALPHA)
	mkdir -p $(ALPHA)/copy
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $(ALPHA)/copy
	patch -d $(ALPHA)/copy -p1 --forward --no-backup-if-mismatch < benches/no_cross_pair.patch
	ln -s ../../../$(VENV) $(ALPHA)/copy/$(VENV)
	signoff sim $(CONFIG) ota1_dc --schematic --samples 0 -j 2 \
	  --corner $(subst $(space),$(comma),$(ALPHA_CORNERS)) --out $(ALPHA)/with
	cd $(ALPHA)/copy && signoff sim $(CONFIG) ota1_dc --schematic --samples 0 -j 2 \
	  --corner $(subst $(space),$(comma),$(ALPHA_CORNERS)) --out ../without
	@echo "ota1_dc gain_db, nominal schematic"
	@printf '%-8s %12s %12s\n' corner "with pair" "without"
	@for corner in $(ALPHA_CORNERS); do \
	  with=$$(sed -n 's/^gain_db = //p' $(ALPHA)/with/spec/ota1_dc/$$corner/post.log 2>/dev/null); \
	  without=$$(sed -n 's/^gain_db = //p' $(ALPHA)/without/spec/ota1_dc/$$corner/post.log 2>/dev/null); \
	  if [ -z "$$with" ] || [ -z "$$without" ]; then \
	    echo "alpha: no gain_db at $$corner; see $(ALPHA)/with and $(ALPHA)/without"; exit 1; \
	  fi; \
	  printf '%-8s %12s %12s\n' $$corner $$with $$without; \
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
