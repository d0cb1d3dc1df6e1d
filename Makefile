# FVC dual-loop PLL

CORNER ?= typ
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test loop loop-n10 flow signoff benches crossings plots sizing logic ringnoise model model-pair clean $(addprefix bench-,$(BENCHES))

all: test loop

# Python environment with the packages the project imports
$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/installed

# Project tests
test: setup
	$(PYTHON) -m pytest -q tests

# One block bench at one corner: make bench-vco CORNER=slow
$(addprefix bench-,$(BENCHES)): bench-%: setup
	$(PYTHON) -m fvcpll.bench benches/$*.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BENCHES))

# Each block's shortest bench at the four crossings, outside CI
CROSSINGS := slow_cold fast_hot slow_rbcs fast_rwcs
CROSSING_BENCHES := bias vco prescaler counter div2 fvc ota_freq ota_phase xorpd vref vctrl itrim cmp outdiv outbuf

# The drawn ring runs from its extraction. A failed run is printed at once and again at the end,
# and the target then fails.
crossings: setup extract
	@failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    if ! $(PYTHON) -m fvcpll.bench benches/$$bench.sp --corner $$corner --extracted vco; then \
	      echo "FAILED $$bench $$corner"; failed="$$failed $$bench:$$corner"; \
	    fi; \
	  done; \
	done; \
	for run in $$failed; do echo "FAILED $$run"; done; \
	test -z "$$failed"

# Sizing tables of the lv devices and the inverter at typ, slow and fast
sizing: setup
	$(PYTHON) -m sizing.tables --all

# Control logic: synthesis, reset test and cases around the model
logic: setup
	$(PYTHON) -m fvcpll.logicbench

# Ring phase noise at the 1 GHz point, typ, slow and fast
ringnoise: setup
	for corner in typ slow fast; do $(PYTHON) -m fvcpll.ringnoise --corner $$corner || exit 1; done

# Phase-domain model fitted at one corner: make model CORNER=slow
model: setup
	$(PYTHON) -m fvcpll.modelbench --corner $(CORNER)

# The same with the FVC pair's offset against the angle, and the loop figures with it beside the rows
model-pair: setup
	$(PYTHON) -m fvcpll.modelbench --corner $(CORNER) --pair

# Closed loop at the typical corner, through the sign-off tool
loop: setup
	signoff sim signoff/fvcpll.toml loop --corner typ

# The loop at N = 10 (500 MHz) at one corner, outside CI: make loop-n10 CORNER=fast
loop-n10: setup extract
	FVCPLL_N=10 signoff sim signoff/fvcpll.toml loop --corner $(CORNER)

# Control logic through the OpenROAD flow, work folder build/flow
flow: setup
	$(PYTHON) -m fvcpll.flowbench

# Whole sign-off of the configuration
signoff: setup
	signoff run signoff/fvcpll.toml

clean:
	rm -rf build

# Redraw the committed figures from the vco, loop and model benches of a sign-off run at typ,
# and the layout from the built GDS
RUN ?= build/signoff/fvcpll/spec
plots: setup layout-plot
	$(PYTHON) -m fvcpll.plots --corner typ --run $(RUN)

# Ring VCO layout: kit cells through KLayout, then the gdstk script
.PHONY: gds layout-plot
gds: setup
	$(PYTHON) layout/vco.py

# Extracted ring VCO netlist, and the same with its parallel fingers merged, which the benches simulate
.PHONY: extract
extract: gds
	signoff extract signoff/vco.toml vco
	$(PYTHON) -m fvcpll.fingers build/extracted/vco.spice build/extracted/vco.merged.spice

# Plot of the built ring VCO layout
layout-plot: gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/vco.gds -rd png=plots/vco_layout.png
