# ICARUS IMAGE FOR NGSPICE D_COSIM
# Paths are relative to the repository root, where this file is run or included.
COSIM_VVP     := build/cosim/didtra_control.vvp
COSIM_SOURCES := rtl/didtra_control_cosim.sv rtl/didtra_control.sv

.PHONY: cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s didtra_control_cosim -o $@ $(COSIM_SOURCES)
