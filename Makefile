PYTHON ?= $(or $(PYTHON_EXE),python3)
PLAXEL := build/target/release/plaxel
CONFIG := signoff/mdac.toml

.PHONY: all build views unit checks check-centroid check-rings check-readback check-capacitance signoff pending test

all: build

build:
	cargo build --release --locked --quiet
	$(PLAXEL) build

# the committed views, which the sign-off holds equal to the built ones
views: build
	cp build/lef/*.lef lef/
	cp build/netlist/*.spice netlist/

unit:
	cargo test --release --locked --quiet
	$(PYTHON) -m unittest discover -s tests

check-centroid: build
	$(PYTHON) checks/centroid.py build/gds/*.gds

check-rings: build
	$(PYTHON) checks/rings.py build/gds/*.gds

check-readback: build
	$(PYTHON) checks/readback.py $(foreach g,$(wildcard build/gds/*.gds),$(g) build/placed/$(basename $(notdir $(g))).txt build/lef/$(basename $(notdir $(g))).lef)

check-capacitance: build
	python3 benches/capacitance.py

checks: check-centroid check-rings check-readback check-capacitance

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: unit checks
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status
