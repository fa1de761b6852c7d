# Verilator model of tramp_ctrl for the d_cosim benches

COSIM_DIR := build/cosim
COSIM_SO := $(COSIM_DIR)/tramp_ctrl_cosim.so
COSIM_SOURCES := rtl/tramp_ctrl.sv rtl/tramp_ctrl_cosim.sv

# vlnggen names its output after a .v argument, so the sources are joined into one .v file.
# It also exits with status 0 when Verilator or g++ fails, so the rule checks for the library.
$(COSIM_SO): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cat $(COSIM_SOURCES) > $(COSIM_DIR)/tramp_ctrl_cosim.v
	cd $(COSIM_DIR) && TMPDIR=/tmp ngspice vlnggen tramp_ctrl_cosim.v
	test -f $@

.PHONY: cosim
cosim: $(COSIM_SO)
