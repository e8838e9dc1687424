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

SOURCES := $(shell find cistern -name '*.py' 2>/dev/null)
# Sample cells, each drawn from its parameter file cells/CELL.toml
NPN_CELLS = npn_1to8 npn_16to128
STRIP_CELLS = rppd_strip rhigh_strip rppd_narrow
MOS_CELLS = hvp_mirror hvn_group
CELLS = $(NPN_CELLS) $(STRIP_CELLS) $(MOS_CELLS)
CELL_SPICE = $(CELLS:%=cells/%.spice)
CELL_GDS = $(CELLS:%=build/gds/%.gds)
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

$(NPN_CELLS:%=cells/%.spice): cells/%.spice: cells/%.toml cells/npn_array_schematic.py $(STAMP)
	$(PY) cells/npn_array_schematic.py $< $@

$(STRIP_CELLS:%=cells/%.spice): cells/%.spice: cells/%.toml cells/bandgap_design.toml cells/resistor_strip_schematic.py cells/cell_file.py $(STAMP)
	$(PY) cells/resistor_strip_schematic.py $< $@

$(MOS_CELLS:%=cells/%.spice): cells/%.spice: cells/%.toml cells/bandgap_design.toml cells/mos_row_schematic.py cells/cell_file.py $(STAMP)
	$(PY) cells/mos_row_schematic.py $< $@

$(BANDGAP_SPICE): cells/bandgap_design.toml $(BANDGAP_CELLS) cells/bandgap_schematic.py cells/npn_array_schematic.py cells/resistor_strip_schematic.py cells/mos_row_schematic.py cells/cell_file.py cistern/bandgap/sizing.py $(STAMP)
	$(PY) cells/bandgap_schematic.py $< $@

build/gds/%.gds: cells/%.toml cells/bandgap_design.toml $(SOURCES) $(STAMP)
	mkdir -p $(dir $@)
	$(PY) -m cistern.build $< $@

# The project's own layout checks (LU.b, wide-line spacing, guard rings, emitter size) on every sample cell
checks: $(CELL_SPICE) $(CELL_GDS)
	$(PY) -m cistern.checks $(CELLS)

# Sign-off runs both specifications and keeps the worse exit code
signoff: build
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 2; }
	@worst=0; \
	for spec in signoff/primitives.toml signoff/bandgap.toml; do \
	    echo "signoff run $$spec"; \
	    signoff run $$spec; code=$$?; \
	    if [ $$code -gt $$worst ]; then worst=$$code; fi; \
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
