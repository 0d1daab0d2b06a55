PYTHON        ?= python3
FLOW_DIR      := build/flow
FLOW_NETLIST  := $(FLOW_DIR)/results/sky130hd/kadro_qual/base/6_final.v
FLOW_SOURCES  := rtl/kadro_qual.sv flow/config.mk flow/kadro_qual.sdc flow/post_cts.tcl flow/run.sh

.PHONY: flow pd-sweep

flow:
	bash flow/run.sh $(FLOW_DIR)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	bash flow/run.sh $(FLOW_DIR)

# the record is written whatever the verdict, since its failures belong to it
pd-sweep: $(FLOW_NETLIST) flow/kadro_qual_pd_sweep_tb.sv flow/pd_sweep.py
	$(PYTHON) flow/pd_sweep.py $(FLOW_NETLIST) doc/runs/qualifier_pd_sweep.rst --command "make pd-sweep"
