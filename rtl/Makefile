# Korro controller: RTL build and checks. Run from anywhere with make -C rtl.
#
#   make -C rtl          build $(BUILD)/korro_ctrl_cosim.vvp (ngspice d_cosim)
#   make -C rtl smoke    compile and run the Icarus self-check bench
#   make -C rtl cosim    build, then run benches/cosim_demo.sp from the root
#   make -C rtl clean    remove $(BUILD)
#
# Outputs go to build/rtl at the project root.

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
ROOT     ?= ..
BUILD    ?= $(ROOT)/build/rtl
IVFLAGS  ?= -g2012 -Wall

RTL      := korro_ctrl.sv
COSIM    := $(BUILD)/korro_ctrl_cosim.vvp
SMOKE    := $(BUILD)/tb_smoke.vvp

.PHONY: all smoke cosim clean

all: $(COSIM)

$(BUILD):
	mkdir -p $@

$(COSIM): korro_ctrl_cosim.sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s korro_ctrl_cosim -o $@ korro_ctrl_cosim.sv $(RTL)

$(SMOKE): tb_smoke.sv $(RTL) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_smoke -o $@ tb_smoke.sv $(RTL)

# The bench prints "checks = N" and "failures = M" and ends with
# $fatal (non-zero exit) when M > 0.
smoke: $(SMOKE)
	$(VVP) -n $(SMOKE)

# The deck takes the .vvp path relative to the project root.
cosim: $(COSIM)
	cd $(ROOT) && $(NGSPICE) -b benches/cosim_demo.sp

clean:
	rm -rf $(BUILD)
