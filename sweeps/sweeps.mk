SWEEP_DIR  := build/sweeps
SWEEP_JOBS ?= 8

.PHONY: crossings mismatch wake-cases enumeration trim codestep-late sweeps

crossings: $(SWEEP_DIR)/crossings.recorded
mismatch: $(SWEEP_DIR)/mismatch.recorded
wake-cases: $(SWEEP_DIR)/wake_cases.recorded
enumeration: $(SWEEP_DIR)/enumeration.recorded
trim: $(SWEEP_DIR)/trim.recorded
codestep-late: $(SWEEP_DIR)/codestep_late.recorded
sweeps: crossings mismatch wake-cases enumeration trim codestep-late

# the datasheet's columns: minimum, typical and maximum of each figure, and its misses
$(SWEEP_DIR)/enumeration.recorded: RECORD_OPTIONS := --typical tt_27_1v8

# A sweep records its figures whatever the verdict, since its misses belong
# to the record. Only a run that leaves no figures or no verdict stops here.
$(SWEEP_DIR)/%.recorded: sweeps/%.toml build/layout/kadro_core.gds $(COSIM_LIB) FORCE
	mkdir -p $(SWEEP_DIR)
	-$(SIGNOFF) run $< -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/$* > $(SWEEP_DIR)/$*.log 2>&1
	tail -n 1 $(SWEEP_DIR)/$*.log
	$(PYTHON) sweeps/record.py $< $(SWEEP_DIR)/$* $(SWEEP_DIR)/$*.log doc/runs/$*.rst --command "make $(subst _,-,$*)" $(RECORD_OPTIONS)
	touch $@

.PHONY: FORCE
FORCE:
