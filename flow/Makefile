#-------------------------------------------------------------------------------
# Makefile   controller synthesis and its stock OpenROAD flow
#-------------------------------------------------------------------------------
ROOT  := $(abspath ..)
OUT   := $(ROOT)/build/flow
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

netlist: $(OUT)/etal_ctrl_gates.spice

$(OUT)/etal_ctrl.v: $(ROOT)/rtl/etal_ctrl.sv synth.tcl
	mkdir -p $(OUT)
	cd $(ROOT) && yosys -q -c flow/synth.tcl -l $(OUT)/synth.log

$(OUT)/etal_ctrl_gates.spice: $(OUT)/etal_ctrl.v v2spice.py
	python3 v2spice.py $< $(CELLS) $@

flow:
	python3 run_flow.py $(OUT)/run

clean:
	rm -f $(OUT)/etal_ctrl.v $(OUT)/etal_ctrl_gates.spice
	rm -rf $(OUT)/run

.PHONY: netlist flow clean
