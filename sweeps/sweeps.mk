SWEEP_DIR  := build/sweeps
SWEEP_JOBS ?= 8

.PHONY: crossings mismatch wake-cases enumeration tracking trim second-state fastest detector-delay codestep-late sweeps

crossings: $(SWEEP_DIR)/crossings.recorded
mismatch: $(SWEEP_DIR)/mismatch.recorded
wake-cases: $(SWEEP_DIR)/wake_cases.recorded
enumeration: $(SWEEP_DIR)/enumeration.recorded
trim: $(SWEEP_DIR)/trim.recorded
	$(PYTHON) sweeps/trim_table.py sweeps/trim.toml $(SWEEP_DIR)/trim doc/runs/trim_temperature.rst
tracking: $(SWEEP_DIR)/tracking.recorded
	$(PYTHON) sweeps/tracking_fit.py sweeps/tracking.toml $(SWEEP_DIR)/tracking kadro/tracking.toml doc/runs/tracking_fit.rst
second-state: $(SWEEP_DIR)/second_state.recorded
fastest: $(SWEEP_DIR)/fastest.recorded
codestep-late: $(SWEEP_DIR)/codestep_late.recorded
sweeps: crossings mismatch wake-cases enumeration tracking trim second-state fastest detector-delay codestep-late

# the macro's sweeps need the drawn core and the qualifier; second_state runs the reference alone
$(addprefix $(SWEEP_DIR)/,$(addsuffix .recorded,crossings mismatch wake_cases enumeration tracking trim fastest codestep_late)): \
    build/layout/kadro_core.gds $(COSIM_LIB)

# the datasheet's columns: minimum, typical and maximum of each figure, and its misses
$(SWEEP_DIR)/enumeration.recorded: RECORD_OPTIONS := --typical tt_27_1v8

# the fastest point and its frequency, beside the typical process at the same conditions
$(SWEEP_DIR)/fastest.recorded: RECORD_OPTIONS := --typical tt_m40_1v8_rc_low

# A sweep records its figures whatever the verdict, since its misses belong
# to the record. Only a run that leaves no figures or no verdict stops here.
# RECORD_NOTE adds a sentence to the record, such as the netlist it was made on.
$(SWEEP_DIR)/%.recorded: sweeps/%.toml FORCE
	mkdir -p $(SWEEP_DIR)
	-$(SIGNOFF) run $< -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/$* > $(SWEEP_DIR)/$*.log 2>&1
	tail -n 1 $(SWEEP_DIR)/$*.log
	$(PYTHON) sweeps/record.py $< $(SWEEP_DIR)/$* $(SWEEP_DIR)/$*.log doc/runs/$*.rst --command "make $(subst _,-,$*)" \
	    $(RECORD_OPTIONS) $(if $(RECORD_NOTE),--note "$(RECORD_NOTE)")
	touch $@

# The detector delay against Relaxation Oscillators, eq. (30), from the model
# bench at each locked corner. Each run is kept in its folder and made again
# only when the drawn core changes.
DETECTOR_DIR     := $(SWEEP_DIR)/detector_delay
DETECTOR_CORNERS := tt ss_cold ff_hot

detector-delay: $(foreach corner,$(DETECTOR_CORNERS),$(DETECTOR_DIR)/$(corner).log)
	$(PYTHON) sweeps/detector_delay.py doc/runs/detector_delay.rst $(addprefix $(DETECTOR_DIR)/,$(DETECTOR_CORNERS)) \
	    --command "make detector-delay"

$(DETECTOR_DIR)/%.log: build/layout/kadro_core.gds
	mkdir -p $(DETECTOR_DIR)
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --samples 0 -j 1 --out $(DETECTOR_DIR)/$* > $@ 2>&1

.PHONY: FORCE
FORCE:
