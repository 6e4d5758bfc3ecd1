# ==========================================================================
# Makefile    build, simulate and sign off the modulator macro
# ==========================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/modulator.toml

.PHONY: all run alpha test pytest signoff pending reset-leak venv clean trim-loop trim-ends crossings sweep plots \
        dc-points dc-table sine x2-record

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
	@for log in build/run/spec/modulator/tt_vin_*/command.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -h '^mean' $$log)"; \
	done

# --------------------------------------------------------------------------
# Trim codes 00000 and 11111 at -40, 27 and 125 C with gm1, two samples
# --------------------------------------------------------------------------
trim-ends: venv
	signoff sim $(CONFIG) trim_ends --corner tt --samples 2 --out build/trim_ends
	@for log in build/trim_ends/spec/trim_ends/*/command.log; do \
	  echo "$$(basename $$(dirname $$log)):"; grep -h '_mv =\|_us =' $$log; \
	done

# --------------------------------------------------------------------------
# Open reset switches at 125 C, three process corners
# --------------------------------------------------------------------------
reset-leak:
	signoff sim $(CONFIG) reset_leak --corner ss_hot --out build/reset_leak/ss
	signoff sim $(CONFIG) reset_leak --corner tt --at temp=125 --out build/reset_leak/tt
	signoff sim $(CONFIG) reset_leak --corner ff_cold --at temp=125 --out build/reset_leak/ff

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
# The modulator's sign-off holds the longest runs, so it starts first, and
# the drawn blocks' sign-offs and pytest run beside it at a lower priority.
# Its order of runs is fixed, and the side work then takes the cores that
# it leaves idle instead of delaying it. Their outputs follow pytest's, and
# the pending list comes last whatever the verdicts.
BLOCK_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

test: venv layout
	@mkdir -p build
	@signoff run $(CONFIG) > build/signoff-modulator.log 2>&1 & pids=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  nice -n 5 signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	nice -n 5 $(MAKE) --no-print-directory pytest; status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/signoff-modulator.log; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# The pending list is printed whatever the verdict.
signoff: venv
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# --------------------------------------------------------------------------
# Drawn blocks
# --------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := ota1 sc_integrator1 ota2 summer sc_integrator2 comparator
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout layout-png $(DRAWN:%=signoff-%)

layout: $(LAYOUTS)

# Magic ends with status 0 after a script error, so the GDS is removed first
# and its absence is the failure.
build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/geometry.tcl layout/arrays.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { grep -v '^Diagnostic' build/layout/$*.log | tail -20; exit 1; }

layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# The modulator's configuration simulates the drawn blocks from their
# extraction, so every target that runs it needs the GDS.
signoff run trim-loop crossings reset-leak sweep dc-points sine x2-record: layout

$(DRAWN:%=signoff-%): signoff-%: layout
	signoff run signoff/$*.toml

# --------------------------------------------------------------------------
# Decimator through ORFS at the slow and fast corners
# --------------------------------------------------------------------------
.PHONY: decimator-flow

# The flow is incremental within its work folder, so the folder is removed
# first to avoid a routed database older than the RTL.
decimator-flow: venv
	rm -rf build/decimator_flow
	tclsh flow/run.tcl build/decimator_flow
	$(VENV)/bin/python benches/decimator_flow_post.py build/decimator_flow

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
	  --samples 0 -j $(or $(JOBS),4) --out build/crossings/runs | tee build/crossings/summary.txt

# Modulator and model at tt at four DC inputs away from simple fractions
# of full scale, where short limit cycles would hide a difference.
DC_POINTS := -0.7371,-0.2903,0.4142,0.8117
DC_RUNS   := build/dc_points

# The modulator's rows hold limits for the specification's inputs, so the
# verdict of this sweep is ignored and the table fails on a missing figure.
dc-points: venv
	-signoff sim $(CONFIG) modulator --corner tt --at vin=$(DC_POINTS) -j $(or $(JOBS),2) \
	  --out $(DC_RUNS)
	@$(MAKE) --no-print-directory dc-table

dc-table:
	@printf '%-10s %10s %12s %10s %12s %12s\n' vin ideal transistors model difference error_pct
	@for log in $(DC_RUNS)/spec/modulator/tt*/command.log; do \
	  vin=$$(sed -n 's/^# model parameters at .*vin \([-+0-9.e]*\) V.*/\1/p' $$(dirname $$log)/model_params.txt); \
	  mean=$$(sed -n 's/^mean \([-0-9.]*\) ideal.*/\1/p' $$log); \
	  ideal=$$(sed -n 's/^mean [-0-9.]* ideal \([-0-9.]*\) .*/\1/p' $$log); \
	  model=$$(sed -n 's/^model mean \([-0-9.]*\),.*/\1/p' $$log); \
	  error=$$(sed -n 's/^error_pct = //p' $$log); \
	  if [ -z "$$vin" ] || [ -z "$$ideal" ] || [ -z "$$mean" ] || [ -z "$$model" ] || \
	     [ -z "$$error" ]; then \
	    echo "dc-points: no figures in $$log"; exit 1; \
	  fi; \
	  awk -v vin=$$vin -v ideal=$$ideal -v mean=$$mean -v model=$$model -v error=$$error \
	    'BEGIN { printf "%-10s %10s %12s %10s %12.4f %12s\n", vin, ideal, mean, model, model - mean, error }'; \
	done

# Model SNDR against amplitude and DC transfer error, at tt and the corner
# of least SNDR, from model_sndr's block runs.
SWEEP_CORNERS := tt ss_hot

sweep: venv
	mkdir -p build/sweep
	$(VENV)/bin/python benches/sweep.py $(SWEEP_CORNERS) --jobs $(or $(JOBS),2)

# Datasheet curves, from the sweep and an ota1_dc run at tt
plots: sweep
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	signoff sim $(CONFIG) ota1_dc --corner tt --samples 0 --out build/plots/ota1_dc
	$(VENV)/bin/python doc/plots.py --sweep build/sweep/sweep.txt \
	  --params build/sweep/runs/spec/model_sndr/tt/model_params.txt \
	  --ota1 build/plots/ota1_dc/spec/ota1_dc/tt/ota1_dc.txt

clean:
	rm -rf build $(VENV)

# A -6 dBFS sine on the transistors and on the model with the same run's
# block parameters, both through the sinc3 decimator, at tt. Each run takes
# about an hour of one core.
SINE_BINS := 7
SINE_RUNS := build/sine

sine: venv layout
	signoff sim $(CONFIG) sine --corner tt --at bin=$(SINE_BINS) -j $(or $(JOBS),2) --out $(SINE_RUNS)
	@for log in $(SINE_RUNS)/spec/sine/tt*/command.log; do \
	  echo "$$(dirname $$log):"; grep -h '^tone\| = ' $$log || exit 1; \
	done

# x2's swing, ota2's output common mode and the least margin of its devices
# near full scale, at the corner where the headroom is least.
X2_CORNER := ss_cold
X2_INPUT  := -0.85

x2-record: venv layout
	signoff sim $(CONFIG) x2_headroom --corner $(X2_CORNER) --at vin=$(X2_INPUT) --out build/x2_record
	@grep -h 'x2 from\|common mode\|margin\| = ' build/x2_record/spec/x2_headroom/*/command.log
