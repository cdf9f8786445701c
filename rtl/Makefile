# Build the d_cosim shared object of the calibration logic with Verilator,
# through ngspice's own `vlnggen` script.
#   make        -> ../build/rtl/misfold_cal.so
#   make clean  -> removes ../build/rtl
# The top-level Makefile calls $(MAKE) -C rtl.  Needs ngspice (with its
# vlnggen script), verilator and g++; works with an empty HOME.
# Never add -march=native: gcc 12 miscompiles under it on some hosts.

NGSPICE  ?= ngspice
BUILD    := ../build/rtl
SOURCES  := misfold_cal_cosim.sv misfold_cal.sv
TOP      := misfold_cal_cosim
SO       := $(BUILD)/misfold_cal.so

# vlnggen names its output after the first *.v argument.  With *.sv
# sources (ngspice 45) it finds no name and writes ".so" and "_obj_dir/";
# other versions may write verilated.so or misfold_cal_cosim.so: take any.
VLNG_SOS := .so verilated.so misfold_cal_cosim.so

.PHONY: all clean
all: $(SO)

$(SO): $(SOURCES) Makefile
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	cd $(BUILD) && $(NGSPICE) vlnggen -- \
	    --top-module $(TOP) -Wall -Wno-DECLFILENAME \
	    $(addprefix $(CURDIR)/,$(SOURCES))
	cd $(BUILD) && for f in $(VLNG_SOS); do \
	    if [ -f "$$f" ]; then mv "$$f" misfold_cal.so; break; fi; done
	test -f $(SO)

clean:
	rm -rf $(BUILD)
