# Self-check of etal_ctrl in Icarus:  make -C tb   (exits non-zero on any failed check)
ROOT := $(abspath ..)
OUT  := $(ROOT)/build/tb

check: $(OUT)/etal_ctrl_tb.vvp
	vvp -n $<

build: $(OUT)/etal_ctrl_tb.vvp

$(OUT)/etal_ctrl_tb.vvp: $(ROOT)/rtl/etal_ctrl.sv etal_ctrl_tb.sv
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -s etal_ctrl_tb -o $@ $^

.PHONY: check build
