PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kadro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osc test test-tools signoff pending clean

all: osc

# the oscillator at the typical corner, on the extracted core
osc: layout
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0

test: test-tools
	$(PYTHON) -m pytest -q tests

test-tools:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

include rtl/cosim.mk
include layout/layout.mk
include flow/flow.mk
include sweeps/sweeps.mk
include sweeps/model_extremes.mk
include sweeps/supply_term.mk
include plots/plots.mk

# every configuration, each to its own verdict
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
