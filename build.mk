# Controller cosimulation library

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/vga_ctrl_cosim.so
COSIM_SOURCES := rtl/vga_ctrl_cosim.v rtl/vga_ctrl.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument, so the wrapper goes first.
# Its quit returns zero even when Verilator fails, so the library is checked by name.
$(COSIM_LIB): $(COSIM_SOURCES) build.mk
	@echo "cosim: building $@"
	@mkdir -p $(COSIM_DIR)
	@rm -rf $(COSIM_DIR)/vga_ctrl_cosim_obj_dir $(COSIM_LIB)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_SOURCES)) </dev/null
	@test -f $(COSIM_LIB) || { echo "cosim: $(COSIM_LIB) was not built"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
