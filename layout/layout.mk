MAGIC       ?= magic
MAGICRC     ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/layout/kadro_core.gds

# magic stays at its prompt after an error in the script, so stdin is closed and the output is checked
build/layout/kadro_core.gds: layout/kadro_core.tcl cells/kadro_res.spice
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/kadro_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/kadro_core.log; echo "magic wrote no $@"; exit 1; }

layout-plot: doc/kadro_core_layout.png

doc/kadro_core_layout.png: build/layout/kadro_core.gds layout/plot.py
	@$(PLOT_PYTHON) -c "import klayout.lay" 2>/dev/null || $(PLOT_PYTHON) -m pip install --quiet klayout
	$(PLOT_PYTHON) layout/plot.py $< $@
