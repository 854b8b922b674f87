# Builds etal_ctrl for ngspice's XSPICE d_cosim through Verilator (ngspice's vlnggen script):
#   make -C benches/cosim      ->  build/cosim/etal_ctrl_vl.so (not committed)
# The channel benches (conv, drift, power) build their own copy in their run folder the same
# way (benches/channel.py); this target is for running a deck by hand.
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
