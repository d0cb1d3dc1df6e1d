# FVC dual-loop PLL

PYTHON ?= python3
CORNER ?= typ
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: all setup test loop signoff benches clean $(addprefix bench-,$(BENCHES))

all: test loop

# Install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Run one block bench at one corner: make bench-vco CORNER=typ
$(addprefix bench-,$(BENCHES)): bench-%:
	$(PYTHON) -m fvcpll.bench benches/$*.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BENCHES))

# Close the loop at the typical corner
loop:
	signoff sim signoff/fvcpll.toml loop --corner typ

# Sign the whole configuration off
signoff:
	signoff run signoff/fvcpll.toml

clean:
	rm -rf build
