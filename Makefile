# anshift library build

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
TEMPLATE := hd
SITE := unithd
SYMMETRY := X Y
CELLS := anshift_tspcdff_1
SHELL := bash
.SHELLFLAGS := -o pipefail -c
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff run signoff/anshift.toml

.PHONY: library test venv unit schematic extracted techfile fold layout views publish signoff pending clean
.DELETE_ON_ERROR:

# Build every drawn cell and its views
library: venv techfile views

# Run the unit tests, build, sign off and print the open items, timing each stage
STAGES := venv unit schematic library extracted signoff pending
test:
	@for stage in $(STAGES); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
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
	$(PY) -m anshift schematic-check $(CELLS)
	$(PY) -m anshift schematic-check $(CELLS) --retention

# Simulate each extracted layout with the schematic's benches
extracted: venv
	signoff extract signoff/anshift.toml $(CELLS)
	$(PY) -m anshift schematic-check $(CELLS) --extracted
	$(PY) -m anshift schematic-check $(CELLS) --extracted --retention

# Write the lclayout technology file
techfile: venv
	$(PY) -m anshift techfile --template $(TEMPLATE)

# Write the lclayout input views
fold: $(addprefix fold-,$(CELLS))
fold-%: venv
	$(PY) -m anshift fold $* --template $(TEMPLATE)

# Lay out and finish each cell
layout: $(addprefix layout-,$(CELLS))
layout-%: fold-% techfile
	$(PY) -m anshift synthesize $* --template $(TEMPLATE)
	$(PY) -m anshift finish $* --template $(TEMPLATE)

# Try lclayout on one cell, outside the build
lclayout-trial-%: fold-% techfile
	$(VENV)/bin/lclayout --output-dir build/lclayout/$* --tech build/tech/lclayout/$(TEMPLATE).py \
		--netlist build/views/lclayout/$(TEMPLATE)/$*.sp --cell $*

# Write the CDL, .mag and LEF views
views: $(addprefix views-,$(CELLS))
views-%: layout-%
	$(PY) -m anshift cdl $*
	CELL=$* SITE=$(SITE) SYMMETRY="$(SYMMETRY)" $(MAGIC) tech/magic/views.tcl < /dev/null > build/views-$*.log 2>&1 \
		|| { tail -20 build/views-$*.log; exit 1; }
	tail -1 build/views-$*.log

# Copy the views just built over the committed ones
publish:
	mkdir -p views/cdl views/lef views/mag views/lclayout/$(TEMPLATE) tech/lclayout
	cp build/views/cdl/*.cdl views/cdl/
	cp build/views/lef/*.lef views/lef/
	cp build/views/mag/*.mag views/mag/
	cp build/views/lclayout/$(TEMPLATE)/*.sp views/lclayout/$(TEMPLATE)/
	cp build/tech/lclayout/$(TEMPLATE).py tech/lclayout/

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
