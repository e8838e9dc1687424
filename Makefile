# cistern-ref build and sign-off

PY = .venv/bin/python
BASE_PYTHON = python3
STAMP = .venv/.installed

# Kit name for ngspice and signoff
PDK := ihp-sg13g2
export PDK

# Import the package from this folder, also in the copies that signoff patches
PYTHONPATH := $(CURDIR)
export PYTHONPATH

# Run recipes in bash, for the sign-off summary's pipes
SHELL := /bin/bash

SOURCES := $(shell find cistern -name '*.py' 2>/dev/null)
# Cells, each drawn from its parameter file cells/CELL.toml: every such file but the sizing's design file
DESIGN_FILE = cells/bandgap_design.toml
CELL_FILES := $(filter-out $(DESIGN_FILE),$(wildcard cells/*.toml))
CELLS := $(patsubst cells/%.toml,%,$(CELL_FILES))
CELL_SPICE = $(CELLS:%=cells/%.spice)
CELL_GDS = $(CELLS:%=build/gds/%.gds)
GENERATORS := $(wildcard cells/*.py)
# Sign-off configurations
SPECS = primitives bandgap
# Band-gap schematic, from the design file and the cell files of its strips and rows
BANDGAP_SPICE = cells/bandgap.spice
BANDGAP_CELLS = cells/rppd_strip.toml cells/rhigh_strip.toml cells/hvp_mirror.toml cells/hvn_group.toml

.PHONY: all install build checks signoff test png clean

# Check the kit before any goal but clean
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set. Point it at the folder that holds $(PDK))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/.),)
$(error $(PDK_ROOT)/$(PDK) is missing. Install the IHP SG13G2 kit under PDK_ROOT)
endif
endif

all: install build checks signoff

# Python environment
install: $(STAMP)

$(PY):
	$(BASE_PYTHON) -m venv .venv

$(STAMP): pyproject.toml | $(PY)
	$(PY) -m pip install -e '.[test]'
	touch $@

# Sample cells: schematics from their generator, layouts from the templates
build: $(CELL_SPICE) $(BANDGAP_SPICE) $(CELL_GDS)

# Each schematic comes from the generator that the cell file's kind chooses
$(CELL_SPICE): cells/%.spice: cells/%.toml $(DESIGN_FILE) $(GENERATORS) $(STAMP)
	$(PY) cells/schematic.py $< $@

$(BANDGAP_SPICE): $(DESIGN_FILE) $(BANDGAP_CELLS) cells/bandgap_schematic.py cells/npn_array_schematic.py cells/resistor_strip_schematic.py cells/mos_row_schematic.py cells/cell_file.py cistern/bandgap/sizing.py cistern/bandgap/nets.py $(STAMP)
	$(PY) cells/bandgap_schematic.py $< $@

build/gds/%.gds: cells/%.toml $(DESIGN_FILE) $(SOURCES) $(STAMP)
	mkdir -p $(dir $@)
	$(PY) -m cistern.build $< $@

# The project's own layout checks (LU.b, wide-line spacing, guard rings, emitter size) on every sample cell
checks: $(CELL_SPICE) $(CELL_GDS)
	$(PY) -m cistern.checks $(CELLS)

# Sign-off runs every configuration, keeps the worse exit code, and ends with one line for each
signoff: build
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 2; }
	@mkdir -p build/logs; worst=0; \
	for spec in $(SPECS); do \
	    echo "signoff run signoff/$$spec.toml"; \
	    signoff run signoff/$$spec.toml 2>&1 | tee build/logs/signoff-$$spec.txt; code=$${PIPESTATUS[0]}; \
	    if [ $$code -gt $$worst ]; then worst=$$code; fi; \
	done; \
	echo; \
	for spec in $(SPECS); do \
	    $(PY) -m cistern.signoff_summary $$spec build/logs/signoff-$$spec.txt signoff/pending || worst=2; \
	done; \
	exit $$worst

# Pictures of the sample cells, drawn with the kit's layer colours
png: $(CELLS:%=build/png/%.png)

build/png/%.png: build/gds/%.gds
	$(PY) -m cistern.render $< $@

test: build
	$(PY) -m pytest -q

clean:
	rm -rf build
