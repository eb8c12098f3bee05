# anshift library build

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
TEMPLATE := hd
SITE := unithd
DH_SITE := anshift_dh
SYMMETRY := X Y
CELLS := anshift_tspcdff_1 anshift_tspcdff_2
# hd cells that the retarget pass turns into a dh cell
DH_CELLS := anshift_tspcdff_1 anshift_tspcdff_2
DH := $(addsuffix _dh,$(DH_CELLS))
DRAWN := $(CELLS) $(DH)
# Schematics that the schematic stage simulates, drawn or not
SCHEMATICS := $(CELLS) anshift_spdff_1
# The race case runs on a schematic only while its cell has no layout; a drawn cell's race is the race bench
RACE_SCHEMATICS := $(filter-out $(CELLS),$(SCHEMATICS))
CORNERS := tt ss
SHELL := bash
.SHELLFLAGS := -o pipefail -c
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff run signoff/anshift.toml

.PHONY: library test venv unit schematic extracted characterize liberty verilog race checks techfile site fold layout retarget \
	views publish signoff pending clean
.DELETE_ON_ERROR:

# Build every drawn cell and its views
library: venv techfile site views

# Run the unit tests, build, sign off and print the open items, timing each stage
# The library, characterisation and checks stages run one job per core.
STAGES := venv unit schematic library extracted characterize checks signoff pending
test:
	@for stage in $(STAGES); do \
		start=$$(date +%s); \
		jobs=1; case $$stage in library|characterize|checks) jobs=$$(nproc);; esac; \
		$(MAKE) --no-print-directory -j $$jobs $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# Make the Python environment
venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Run the unit tests
unit: venv
	$(PY) -m pytest tests

# Simulate each schematic before layout
schematic: venv
	$(PY) -m anshift schematic-check $(SCHEMATICS)
	$(PY) -m anshift schematic-check $(SCHEMATICS) --retention
	$(PY) -m anshift schematic-check $(RACE_SCHEMATICS) --race

# Simulate each extracted layout with the schematic's benches
extracted: venv
	signoff extract signoff/anshift.toml $(DRAWN)
	$(PY) -m anshift schematic-check $(DRAWN) --extracted
	$(PY) -m anshift schematic-check $(DRAWN) --extracted --retention

# Characterise every drawn cell at every corner, one ngspice process per cell and corner
characterize: liberty verilog race
characterize-%: venv
	$(PY) -m anshift characterize $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*))

# Write one Liberty file per corner from the figures
liberty: $(foreach cell,$(DRAWN),$(foreach corner,$(CORNERS),characterize-$(cell)-$(corner)))
	$(foreach corner,$(CORNERS),$(PY) -m anshift liberty $(DRAWN) --corner $(corner) &&) true

# Write the Verilog models with the timing of the typical corner
verilog: liberty
	$(PY) -m anshift verilog $(DRAWN) --lib build/lib/anshift_tt.lib

# Write the race deck from every corner's Liberty file
race: liberty
	$(PY) -m anshift race-bench $(DRAWN)

# Run the project's own checks on the extracted cells, compare the characterisation with second simulations, and
# judge the model validity scan of every ngspice run
SECOND_CHECKS := anshift_tspcdff_1-tt anshift_tspcdff_2-ss
checks: $(addprefix second-check-,$(SECOND_CHECKS))
	$(PY) -m anshift retarget-check $(DH_CELLS)
	$(PY) -m anshift device-check $(DRAWN)
	$(PY) -m anshift rail-check $(DH)
	$(PY) -m anshift validity-report
second-check-%: venv
	$(PY) -m anshift second-check $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*))

# Write the lclayout technology files
techfile: venv
	$(PY) -m anshift techfile --template hd
	$(PY) -m anshift techfile --template dh

# Write the LEF of the dh site
site: venv
	$(PY) -m anshift site --template dh

# Write the lclayout input views
fold: $(addprefix fold-,$(CELLS))
fold-%: venv
	$(PY) -m anshift fold $* --template $(TEMPLATE)

# Lay out and finish each cell
# The watchdog lies far above the expected time. It fails the build and never changes a layout.
WATCHDOG := timeout 3000
layout: $(addprefix layout-,$(CELLS))
layout-%: fold-% techfile
	$(WATCHDOG) $(PY) -m anshift synthesize $* --template $(TEMPLATE)
	$(PY) -m anshift finish $* --template $(TEMPLATE)

# Lay out each dh cell from its hd placement
retarget: $(addprefix retarget-,$(DH_CELLS))
retarget-%: layout-%
	$(WATCHDOG) $(PY) -m anshift retarget $*

# Try lclayout on one cell, outside the build
lclayout-trial-%: fold-% techfile
	$(VENV)/bin/lclayout --output-dir build/lclayout/$* --tech build/tech/lclayout/$(TEMPLATE).py \
		--netlist build/views/lclayout/$(TEMPLATE)/$*.sp --cell $*

# Write the CDL, .mag and LEF views
# A dh cell's CDL view is the shared schematic renamed. Make takes the rule with the shorter stem.
views: $(addprefix views-,$(DRAWN))
views-%_dh: retarget-%
	$(PY) -m anshift cdl $* --name $*_dh
	CELL=$*_dh SITE=$(DH_SITE) SYMMETRY="$(SYMMETRY)" $(MAGIC) tech/magic/views.tcl < /dev/null > build/views-$*_dh.log 2>&1 \
		|| { tail -20 build/views-$*_dh.log; exit 1; }
	tail -1 build/views-$*_dh.log
views-%: layout-%
	$(PY) -m anshift cdl $*
	CELL=$* SITE=$(SITE) SYMMETRY="$(SYMMETRY)" $(MAGIC) tech/magic/views.tcl < /dev/null > build/views-$*.log 2>&1 \
		|| { tail -20 build/views-$*.log; exit 1; }
	tail -1 build/views-$*.log

# Copy the views just built over the committed ones
publish:
	mkdir -p views/cdl views/lef views/mag views/lclayout/$(TEMPLATE) views/lib views/verilog tech/lclayout tech/lef
	cp build/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/
	mkdir -p benches/race
	cp build/race/race.sp benches/race/
	cp build/views/cdl/*.cdl views/cdl/
	cp build/views/lef/*.lef views/lef/
	cp build/views/mag/*.mag views/mag/
	cp build/views/lclayout/$(TEMPLATE)/*.sp views/lclayout/$(TEMPLATE)/
	cp build/tech/lclayout/*.py tech/lclayout/
	cp build/tech/lef/*.lef tech/lef/

# Run the whole sign-off, keeping its output
signoff:
	mkdir -p build
	$(SIGNOFF) | tee build/signoff.log

# Print the open items
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Remove every build product
clean:
	rm -rf build
