# Builds etal_ctrl for ngspice's XSPICE d_cosim (Icarus Verilog through ivlng):
#   make -C benches/cosim        ->  build/cosim/etal_ctrl.vvp (not committed)
# The deck benches/ctrl_cosim.sp and the channel benches load it as
#   sim_args=["$ROOT/build/cosim/etal_ctrl.vvp"].
ROOT := $(abspath ../..)
OUT  := $(ROOT)/build/cosim

all: $(OUT)/etal_ctrl.vvp

$(OUT)/etal_ctrl.vvp: $(ROOT)/rtl/etal_ctrl.sv
	mkdir -p $(OUT)
	iverilog -g2012 -s etal_ctrl -o $@ $^

clean:
	rm -f $(OUT)/etal_ctrl.vvp

.PHONY: all clean
