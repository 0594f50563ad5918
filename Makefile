# Ivmon: sources in cells/ and ivmon/, views in build/, committed copies in lef/.

PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
GENERATOR := $(wildcard ivmon/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/ivmon_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all gds lef extract check test clean

all: gds

# LAYOUT
gds: $(GDS) build/lef/ivmon_site.lef

build/gds/%.gds build/lef/%.lef: cells/%.toml cells/%.cdl $(GENERATOR)
	$(PYTHON) -m ivmon.build $*

build/lef/ivmon_site.lef: ivmon/lef.py ivmon/template.py
	$(PYTHON) -m ivmon.build --site-only

# the committed LEF views are copies of the built ones
lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

# EXTRACTION
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/ivmon.toml $*

# SIGN-OFF
check: gds extract
	signoff run signoff/ivmon.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
