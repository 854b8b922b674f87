#-------------------------------------------------------------------------------
# Makefile   etal_ctrl for d_cosim through Verilator
#-------------------------------------------------------------------------------
# Verilator, not Icarus: in d_cosim Icarus counted extra clock edges whenever another input
# changed between edges (doc/failures/003).
ROOT    := $(abspath ../..)
OUT     := $(ROOT)/build/cosim
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
SRCS    := $(ROOT)/benches/cosim/etal_ctrl_vl.sv $(ROOT)/rtl/etal_ctrl.sv

all: $(OUT)/etal_ctrl_vl.so

$(OUT)/etal_ctrl_vl.so: $(SRCS)
	rm -rf $(OUT)/vl && mkdir -p $(OUT)/vl
	cd $(OUT)/vl && ngspice -- $(VLNGGEN) $(SRCS) > vlnggen.log 2>&1
	# vlnggen may name its library after nothing (".so"): take the one library it wrote
	test "$$(find $(OUT)/vl -maxdepth 1 -name '*.so' | wc -l)" = 1 || { echo "vlnggen built no single library" >&2; exit 1; }
	mv "$$(find $(OUT)/vl -maxdepth 1 -name '*.so')" $@

clean:
	rm -rf $(OUT)

.PHONY: all clean
