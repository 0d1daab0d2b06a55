CURVE_DIR  := build/curves
CURVE_JOBS ?= 4

.PHONY: curves curve-tools

curve-tools:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# A run that misses a limit still draws its curves; only absent or garbled
# figures stop the plot, and plots/curves.py judges that.
curves: plots/curves.toml build/layout/kadro_core.gds $(COSIM_LIB) | curve-tools
	mkdir -p $(dir $(CURVE_DIR))
	-$(SIGNOFF) sim plots/curves.toml waves freq wake tracked -j $(CURVE_JOBS) --out $(CURVE_DIR) > $(CURVE_DIR).log 2>&1
	-grep "^row " $(CURVE_DIR).log
	$(PYTHON) plots/curves.py plots/curves.toml $(CURVE_DIR) doc/curves
