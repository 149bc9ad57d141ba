# ==============================================================================
# Makefile: NOUREF build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := $(SIGNOFF) sim signoff/nouref.toml

.PHONY: all netlists test check sim sweep startup-mismatch dip plots clean

all: netlists

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
netlists:
	$(PYTHON) ip/gen_trim.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Single runs and recorded sweeps
# ------------------------------------------------------------------------------
sim: netlists
	$(SIM) main --corner tt

sweep: netlists
	$(SIM) drift_sweep --corner tt,ss_cold,ff_hot

startup-mismatch: netlists
	$(SIM) startup --corner ss_cold --samples 30

dip: netlists
	$(SIM) dip --corner tt,ss_cold,ff_hot

clean:
	rm -rf build

plots:
	$(PYTHON) doc/plots.py
