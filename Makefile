# ETAL: 10-bit 10 kS/s single-slope ADC channel, IHP SG13G2.
#   make            build everything from source (controller for d_cosim, its Icarus bench,
#                   the synthesised gate netlist)
#   make test       what CI runs: the Python tests, the controller's self-check, then
#                   `signoff run` on signoff/etal.toml (the project's sign-off)
#   make conv       one conversion run at typical (trim search, then one frame a level)
#   make pytest     the Python measurements' tests only
#   make signoff    the whole sign-off run only
PYTHON ?= python3

all: cosim tb-build flow-netlist

cosim:
	$(MAKE) -C benches/cosim

tb-build:
	$(MAKE) -C tb build

flow-netlist:
	$(MAKE) -C flow netlist

pytest:
	$(PYTHON) -m pytest -q etal/tests flow/test_v2spice.py

tb-check:
	$(MAKE) -C tb check

signoff: all
	signoff run signoff/etal.toml

conv: all
	signoff sim signoff/etal.toml conv --corner typ --samples 0

test: pytest tb-check signoff

clean:
	rm -rf build

.PHONY: all cosim tb-build flow-netlist pytest tb-check signoff conv test clean
