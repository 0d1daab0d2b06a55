MODEL_EXTREMES_DIR  := build/sweeps/model_extremes
MODEL_EXTREMES_JOBS ?= 1

.PHONY: model-extremes

# The record is written whatever the verdict, since the misses belong to it.
model-extremes: build/layout/kadro_core.gds
	mkdir -p $(dir $(MODEL_EXTREMES_DIR))
	-$(SIGNOFF) run sweeps/model_extremes.toml -j $(MODEL_EXTREMES_JOBS) --out $(MODEL_EXTREMES_DIR) > $(MODEL_EXTREMES_DIR).log 2>&1
	tail -n 1 $(MODEL_EXTREMES_DIR).log
	$(PYTHON) sweeps/record.py sweeps/model_extremes.toml $(MODEL_EXTREMES_DIR) $(MODEL_EXTREMES_DIR).log \
	    doc/runs/model_extremes.rst --command "make model-extremes"
