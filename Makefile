# ==============================================================================
# Makefile: NOUREF build, benches and sign-off
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM        := $(SIGNOFF) sim signoff/nouref.toml
CROSSED    := $(SIGNOFF) sim signoff/crossings.toml
GRID       := tt,ss_cold,ff_cold_hv,sf,fs

.PHONY: all deps layout test check sim sweep recentre drift-mismatch two-temperature-mismatch slope-sweep startup-mismatch \
        startup-grid budget area plots layout-plot clean

all: layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# The layout script needs klayout.db; PYTHON_EXE may name an interpreter that has it.
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install -q --disable-pip-version-check klayout

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout: deps
	$(PYTHON_EXE) layout/nouref_core.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs to its end and prints, and only then does a failure stop make.
check: test layout
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# ------------------------------------------------------------------------------
# Single runs and recorded sweeps
# ------------------------------------------------------------------------------
sim: layout
	$(SIM) main --corner tt

sweep: layout
	$(SIM) drift_sweep --corner tt,ss_cold,ff_hot

# Drift after trim over ten mismatch samples at each corner
drift-mismatch: layout
	$(SIM) drift --corner tt,ss_cold,ff_hot --samples 10 --out build/signoff/drift_mismatch

# The two-temperature step on the samples of drift-mismatch, with the drift of the 27 C trim alone
two-temperature-mismatch: layout
	$(SIM) two_temperature_before --corner tt,ss_cold,ff_hot --samples 10 --out build/signoff/two_temperature_mismatch

# Every slope code on three mismatch samples at each corner, against the model's pick
slope-sweep: layout
	$(SIM) slope_sweep --corner tt,ss_cold,ff_hot --samples 3 --out build/signoff/slope_sweep

# Thirty mismatch samples at each of the two corners that start slowest
startup-mismatch: layout
	$(SIM) startup --corner ss_cold --samples 30 --out build/signoff/mismatch_ss_cold
	$(CROSSED) startup --corner ff_cold_hv --samples 30 --out build/signoff/mismatch_ff_cold_hv

# Every process at 1.62 and 1.98 V and at -40, 27 and 125 C, thirty runs from
# a supply ramp and thirty wake-ups from power-down
startup-grid:
	$(CROSSED) startup --corner $(GRID) --at vdd=1.62,1.98 --at temp=-40,27,125 --out build/signoff/grid
	$(CROSSED) wakeup --corner $(GRID) --at vdd=1.62,1.98 --at temp=-40,27,125 --out build/signoff/grid_wakeup

# Drift after trim with R1 = R2 one unit either side of the built ratio
recentre: layout
	$(SIM) drift --corner tt,ss_cold,ff_hot --out build/signoff/recentre_mid
	$(SIM) drift_slope_down --corner tt,ss_cold,ff_hot --out build/signoff/recentre_down
	$(SIM) drift_slope_up --corner tt,ss_cold,ff_hot --out build/signoff/recentre_up

# Both read the runs that make check leaves in build/signoff/.
budget:
	$(PYTHON) -m model.budget

area:
	$(PYTHON) -m model.area

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

layout-plot: layout
	$(PYTHON_EXE) doc/core_layout.py

clean:
	rm -rf build
