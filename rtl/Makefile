# Calibration logic for d_cosim
# Do not add -march=native, because gcc 12 miscompiles under it on some hosts.

NGSPICE  ?= ngspice
BUILD    := ../build/rtl
SOURCES  := misfold_cal_cosim.sv misfold_cal.sv
TOP      := misfold_cal_cosim
SO       := $(BUILD)/misfold_cal.so

# vlnggen names its output after the first *.v argument, so with *.sv sources ngspice 45
# writes ".so". Other versions may write verilated.so or misfold_cal_cosim.so instead.
VLNG_SOS := .so verilated.so misfold_cal_cosim.so

.PHONY: all clean
all: $(SO)

# Verilate through vlnggen and rename its output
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
