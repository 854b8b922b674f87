#-------------------------------------------------------------------------------
# Makefile   ETAL build, tests and sign-off
#-------------------------------------------------------------------------------
PYTHON ?= python3

all: cosim tb-build flow-netlist flow layout extract model

cosim:
	$(MAKE) -C benches/cosim

tb-build:
	$(MAKE) -C tb build

flow-netlist:
	$(MAKE) -C flow netlist

pytest:
	$(PYTHON) -m pytest -q etal/tests flow/test_v2spice.py flow/test_run_flow.py

tb-check:
	$(MAKE) -C tb check

signoff: all
	signoff run signoff/etal_buf.toml
	signoff run signoff/etal_cmp.toml
	signoff run signoff/etal.toml

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/etal_buf.gds build/layout/etal_cmp.gds

# one Magic batch a block, in a folder of its own so that the two never share a cell
build/layout/%.gds: layout/%.tcl layout/gds_fixup.py
	mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag build/layout/$*/$*_raw.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	grep -q "^$*: " build/layout/$*/magic.log || { tail -20 build/layout/$*/magic.log; exit 1; }
	$(PYTHON) layout/gds_fixup.py build/layout/$*/$*_raw.gds $@

# the channel's view of the drawn blocks: Magic's extraction (signoff extract) with the layout's
# parallel units merged into one device each (layout/merge_units.py, doc/failures/406)
extract: build/extracted/etal_buf_merged.spice build/extracted/etal_cmp_merged.spice

build/extracted/etal_buf_merged.spice: build/layout/etal_buf.gds layout/merge_units.py ip/etal_buf.spice
	signoff extract signoff/etal_buf.toml etal_buf
	$(PYTHON) layout/merge_units.py build/extracted/etal_buf.spice $@

build/extracted/etal_cmp_merged.spice: build/layout/etal_cmp.gds layout/merge_units.py ip/etal_cmp.spice
	signoff extract signoff/etal_cmp.toml etal_cmp
	$(PYTHON) layout/merge_units.py build/extracted/etal_cmp.spice $@

layout-rules: layout
	$(PYTHON) -m etal.layout_rules build/layout/etal_buf.gds
	$(PYTHON) -m etal.layout_rules build/layout/etal_cmp.gds

conv: all
	signoff sim signoff/etal.toml conv --corner typ --samples 0

flow:
	$(MAKE) -C flow flow

model:
	$(MAKE) -C model

crossings:
	$(PYTHON) benches/crossings.py --config signoff/etal.toml --out build/crossings

test: pytest tb-check layout-rules signoff

clean:
	rm -rf build

.PHONY: all cosim tb-build flow-netlist layout extract layout-rules pytest tb-check signoff conv flow model crossings test clean
