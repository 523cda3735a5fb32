PYTHON ?= $(or $(PYTHON_EXE),python3)
PLAXEL := build/target/release/plaxel
CONFIG := signoff/mdac.toml
CELLS := $(shell $(PYTHON) -c 'import sys, tomllib; print(*tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"])' $(CONFIG))
ARRAYS := $(filter caparray_%,$(CELLS))
# the parts that the rings check holds each cell to, by the first pattern that matches. inv_lv stands
# inside the rings of ls_channel and rpoly_s1 holds no capm unit and no transistor, so neither is
# checked alone. A cell of the sign-off without an entry reaches the check with no part list and fails.
RINGS := caparray_%:dummy tg_%:pring,nwell ls_%:pring,nwell stage%_core:dummy,pring,nwell clkgen_core:pring,vddwell clkgen:pring,nwell,vddwell inv_lv:none rpoly_s1:none inv_x%:none nand%:none nor%:none sense_inv:none rc_load:none
ring_parts = $(word 2,$(subst :, ,$(firstword $(foreach entry,$(RINGS),$(if $(filter $(firstword $(subst :, ,$(entry))),$(1)),$(entry))))))
RINGED := $(strip $(foreach cell,$(CELLS),$(patsubst %:none,,$(patsubst %:,%,build/gds/$(cell).gds:$(call ring_parts,$(cell))))))

.PHONY: all build views unit checks check-centroid check-rings check-implants check-readback check-capacitance check-noise check-residue review-sense-well review-powerup review-thirty review-skew size-shifter signoff figures coupling check-coupling pending test

all: build

build:
	cargo build --release --locked --quiet
	$(PLAXEL) build

# the committed views, which the sign-off holds equal to the built ones
views: build
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(CELLS:%=build/netlist/%.spice) netlist/

unit:
	cargo test --release --locked --quiet
	$(PYTHON) -m unittest discover -s tests

# the checks take the cells of the sign-off, so a listed cell that was not built fails
check-centroid: build
	$(PYTHON) checks/centroid.py $(ARRAYS:%=build/gds/%.gds)

check-rings: build
	$(PYTHON) checks/rings.py $(RINGED)

# the arrays hold no diffusion, which the check refuses
check-implants: build
	$(PYTHON) checks/implants.py $(filter-out $(ARRAYS:%=build/gds/%.gds),$(CELLS:%=build/gds/%.gds))

check-readback: build
	$(PYTHON) checks/readback.py $(foreach c,$(CELLS),build/gds/$(c).gds build/placed/$(c).txt build/lef/$(c).lef)

check-capacitance: build
	$(PYTHON) benches/capacitance.py

check-noise: build
	$(PYTHON) benches/ktc_noise.py

# the residue bench on the schematic stage1_core, without and with a feedback capacitor from ampin to vout
check-residue: build
	$(PYTHON) benches/residue_feedback.py

checks: check-centroid check-rings check-implants check-readback check-capacitance check-noise check-residue

# second design review, case 2
review-sense-well:
	mkdir -p build/review
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/review/models.spice
	cp tests/cases/review/sense_well.sp build/review/
	cd build/review && ngspice -b sense_well.sp

# fourth design review, the power-up case
review-powerup:
	mkdir -p build/review
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/review/models.spice
	cp tests/cases/review/powerup.sp netlist/stage1_core.spice build/review/
	cd build/review && ngspice -b powerup.sp

# fourth design review, case S12, the phi1 channel on the top switches of a core built at a 30 um unit side
review-thirty: build
	mkdir -p build/review/thirty
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > build/review/thirty/models.spice
	$(PLAXEL) build --config tests/cases/stages_thirty.toml --out build/review/thirty/out
	cp tests/cases/review/thirty_phi1.sp netlist/ls_channel.spice build/review/thirty/out/netlist/stage1_core.spice build/review/thirty/
	cd build/review/thirty && ngspice -b thirty_phi1.sp

# review of the tile plan, finding T1, the residue of the last sign-off's extracted stage1_core with phi1_b displaced
review-skew:
	mkdir -p build/review/skew
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/review/skew/models.spice
	cp tests/cases/review/skew_phi1.sp build/signoff/mdac/netlists/stage1_core.spice build/review/skew/
	rm -f build/review/skew/residue.txt
	(cd build/review/skew && ngspice -b skew_phi1.sp > ngspice.txt 2>&1) || { cat build/review/skew/ngspice.txt; exit 1; }
	grep "phi1_b lags phi1" build/review/skew/ngspice.txt
	$(PYTHON) benches/residue.py --cores=ideal,late_100ps,late_200ps,late_380ps,early_200ps build/review/skew/residue.txt

# the sizing runs of the level-shifter channel, at ss and at fs, where the pull-downs are weakest against the latch
size-shifter:
	mkdir -p build/sizing
	cp benches/shifter_sizing.sp build/sizing/
	for corner in ss fs; do \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$corner" > build/sizing/models.spice; \
	  (cd build/sizing && ngspice -b shifter_sizing.sp > $$corner.txt 2>&1) || { cat build/sizing/$$corner.txt; exit 1; }; \
	  grep -q "^candidate" build/sizing/$$corner.txt || { echo "no candidate in build/sizing/$$corner.txt"; exit 1; }; \
	  sed -n "s/^candidate/$$corner candidate/p" build/sizing/$$corner.txt; \
	done

signoff: build
	signoff run $(CONFIG)

# every figure of the last sign-off, one line for each corner and temperature
figures:
	@echo "figures of the last sign-off:"
	@cat build/signoff/mdac/spec/values.csv
	@echo "every figure that a bench printed, with those that no row bounds:"
	@for log in build/signoff/mdac/spec/*/*/post.log; do echo "$$log: $$(tr '\n' ' ' < $$log)"; done

# the coupling of the extracted stage cores, from the last sign-off
coupling:
	$(PYTHON) checks/coupling.py $(patsubst %,build/signoff/mdac/netlists/%.spice,$(filter stage%_core,$(CELLS)))

# the hand estimate of the longest facing bus rows of stage1_core against the last sign-off's extraction
check-coupling:
	$(PYTHON) checks/coupling.py --estimate

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@echo "listed misses in tests/misses.txt:"
	@test -f tests/misses.txt && { test -s tests/misses.txt && cat tests/misses.txt || echo "none"; }

test: unit checks
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory check-coupling || status=1; $(MAKE) --no-print-directory figures; $(MAKE) --no-print-directory coupling || status=1; $(MAKE) --no-print-directory pending; exit $$status
