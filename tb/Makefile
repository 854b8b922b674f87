#-------------------------------------------------------------------------------
# Makefile   controller benches in Icarus
#-------------------------------------------------------------------------------
ROOT     := $(abspath ..)
OUT      := $(ROOT)/build/tb
IVERILOG := iverilog -g2012 -Wall
PYTHON   ?= python3

check: $(OUT)/etal_ctrl_tb.vvp
	vvp -n $<

build: $(OUT)/etal_ctrl_tb.vvp $(OUT)/etal_reset_tb.vvp

reset: $(OUT)/etal_reset_tb.vvp
	vvp -n $<

logic: $(OUT)/etal_logic_tb.vvp $(OUT)/nominal_tables.txt
	cd $(OUT) && vvp -n etal_logic_tb.vvp +tables=nominal_tables.txt +seed=1

$(OUT)/etal_ctrl_tb.vvp: $(ROOT)/rtl/etal_ctrl.sv etal_ctrl_tb.sv
	mkdir -p $(OUT)
	$(IVERILOG) -s etal_ctrl_tb -o $@ $^

$(OUT)/etal_reset_tb.vvp: $(ROOT)/rtl/etal_ctrl.sv etal_reset_tb.sv
	mkdir -p $(OUT)
	$(IVERILOG) -s etal_reset_tb -o $@ $^

$(OUT)/etal_logic_tb.vvp: $(ROOT)/rtl/etal_ctrl.sv $(ROOT)/model/etal_model.sv etal_logic_tb.sv
	mkdir -p $(OUT)
	$(IVERILOG) -s etal_logic_tb -o $@ $^

# an ideal channel's tables, noise 0
$(OUT)/nominal_tables.txt: $(ROOT)/etal/model_tables.py
	mkdir -p $(OUT)
	cd $(ROOT) && $(PYTHON) -c "from etal import model_tables as m; m.write('$@', m.nominal())"

.PHONY: check build reset logic
