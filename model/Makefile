#-------------------------------------------------------------------------------
# Makefile   channel model builds: Verilator histogram driver, Icarus image
#-------------------------------------------------------------------------------
ROOT := $(abspath ..)
OUT  := $(ROOT)/build/model
SRCS := $(ROOT)/model/etal_hist_tb.sv $(ROOT)/model/etal_model.sv $(ROOT)/rtl/etal_ctrl.sv

all: $(OUT)/etal_hist $(OUT)/etal_hist.vvp

$(OUT)/etal_hist: $(SRCS)
	rm -rf $(OUT)/vl
	mkdir -p $(OUT)
	verilator --binary --timing -O3 --no-sched-zero-delay --x-assign fast --x-initial fast -MAKEFLAGS OPT_FAST=-O2 --top-module etal_hist_tb -Mdir $(OUT)/vl \
		-o etal_hist $(SRCS) > $(OUT)/verilator.log 2>&1 || { cat $(OUT)/verilator.log; exit 1; }
	mv $(OUT)/vl/etal_hist $@

$(OUT)/etal_hist.vvp: $(SRCS)
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -s etal_hist_tb -o $@ $(SRCS)

clean:
	rm -rf $(OUT)

.PHONY: all clean
