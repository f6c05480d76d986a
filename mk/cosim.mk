# VERILATOR MODEL FOR D_COSIM
# vlnggen names its library after a source ending in .v and gives any other name an empty
# stem (".so"), so the build compiles a .v link to the SystemVerilog source.
COSIM_SRC := rtl/sar_control.sv
COSIM_LIB := build/sar_control.so
COSIM_DIR := build/cosim

.PHONY: cosim
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../$(COSIM_SRC) $(COSIM_DIR)/sar_control.v
	cd $(COSIM_DIR) && ngspice vlnggen sar_control.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/sar_control.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	cp $(COSIM_DIR)/sar_control.so $@
