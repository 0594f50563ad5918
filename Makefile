# Ivmon: sources in cells/ and ivmon/, views in build/, committed copies in lef/.

PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
GENERATOR := $(wildcard ivmon/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/ivmon_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
FUNCTION_CELLS := tdff_1 cnff_1 errsticky4_1

# Each stage prints its wall time, which CI reads against its budget. The cells stage
# builds and extracts one cell a job, JOBS at a time.
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup gds lef extract abutment unit function check test clean

all: setup
	@$(call timed,cells,$(MAKE) --no-print-directory -j$(JOBS) gds extract)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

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

# CHECKS
abutment: gds
	$(PYTHON) -m ivmon.abut

unit:
	$(PYTHON) -m pytest -q tests

# a cell without a plan has no netlist yet, and the bench fails it by name
function: $(filter $(EXTRACTED),$(FUNCTION_CELLS:%=build/extracted/%.spice))
	$(PYTHON) benches/function/run_function.py

check: gds extract
	signoff run signoff/ivmon.toml

test: gds extract
	@$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(call timed,function benches,$(MAKE) --no-print-directory function)
	@$(call timed,abutment,$(MAKE) --no-print-directory abutment)
	@$(call timed,sign-off,$(MAKE) --no-print-directory check)

clean:
	rm -rf build
