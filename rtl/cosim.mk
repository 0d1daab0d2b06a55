COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/kadro_qual_cosim.so
COSIM_SOURCES := rtl/kadro_qual_cosim.v rtl/kadro_qual.sv
NGSPICE       ?= ngspice

.PHONY: cosim cosim-tools

cosim: $(COSIM_LIB)

# vlnggen calls verilator and g++ by these names
cosim-tools:
	@for tool in verilator $(NGSPICE) g++; do \
	    command -v $$tool >/dev/null 2>&1 || { \
	        echo "cosim: $$tool not found on PATH" >&2; exit 1; }; \
	done

# vlnggen writes into its working folder and exits with status 0 even when
# Verilator fails, so it runs inside build/cosim and the build is judged by
# the library it leaves. MAKEFLAGS is cleared to keep the top command line
# out of Verilator's own make.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk | cosim-tools
	rm -rf $(COSIM_DIR)/kadro_qual_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && MAKEFLAGS= $(NGSPICE) vlnggen -- -sv $(abspath $(COSIM_SOURCES)) </dev/null
	@test -f $@ || { echo "cosim: vlnggen left no $@" >&2; exit 1; }
