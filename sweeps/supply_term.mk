SUPPLY_TERM_DIR  := build/sweeps/supply_term
SUPPLY_TERM_JOBS ?= 1

.PHONY: supply-term

# The record is written whatever the verdict; only a run that leaves no figures stops it.
supply-term: build/layout/kadro_core.gds
	mkdir -p $(dir $(SUPPLY_TERM_DIR))
	-$(SIGNOFF) run sweeps/supply_term.toml -j $(SUPPLY_TERM_JOBS) --out $(SUPPLY_TERM_DIR) > $(SUPPLY_TERM_DIR).log 2>&1
	tail -n 1 $(SUPPLY_TERM_DIR).log
	$(PYTHON) sweeps/supply_term_record.py sweeps/supply_term.toml $(SUPPLY_TERM_DIR) $(SUPPLY_TERM_DIR).log \
	    doc/runs/supply_term.rst --command "make supply-term"
