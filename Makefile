# Ivmon: sources in cells/ and ivmon/, views in build/, committed copies in lef/.

PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS := $(filter-out %.pins,$(basename $(notdir $(wildcard cells/*.toml))))
GENERATOR := $(filter-out ivmon/characterise.py ivmon/liberty.py ivmon/spice.py ivmon/verilog.py,$(wildcard ivmon/*.py))

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/ivmon_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
FUNCTION_CELLS := tdff_1 cnff_1 errsticky4_1

# Each stage prints its wall time, which CI reads against its budget. The cells stage
# builds and extracts one cell a job, JOBS at a time.
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup gds lef extract lib kit verilog views abutment unit second function check test clean

all: setup
	@$(call timed,cells,$(MAKE) --no-print-directory -j$(JOBS) gds extract)
	@$(call timed,characterisation,$(MAKE) --no-print-directory lib verilog)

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

# CHARACTERISATION
# `make lib` characterises every cell at both corners into build/lib, and the Verilog models are
# generated from its tt Liberty. `make views` copies both to lib/ and verilog/, which signoff
# compares with the ones just built.
LIBS := build/lib/ivmon__tt_025C_1v28.lib build/lib/ivmon__ss_n40C_1v28.lib
KIT_LIB := build/lib/ivmon_kit__tt_025C_1v28.lib
KIT_SS := build/kit/sky130_fd_sc_hd__ss_n40C_1v28.lib
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)

lib: $(LIBS) $(KIT_LIB)

$(LIBS) &: $(EXTRACTED) $(wildcard cells/*.pins.toml) ivmon/characterise.py ivmon/liberty.py ivmon/spice.py
	$(PYTHON) -m ivmon.characterise --jobs $(JOBS)

# the kit cells of the block: our own tt_025C_1v28 Liberty, and the kit's ss_n40C_1v28 one pruned to them
$(KIT_LIB): block/kit_cells.txt signoff/ivmon.toml ivmon/kitcells.py ivmon/characterise.py ivmon/liberty.py ivmon/spice.py
	$(PYTHON) -m ivmon.kitcells characterise --jobs $(JOBS) --out $@

kit: $(KIT_SS)

$(KIT_SS): block/kit_cells.txt ivmon/kitcells.py
	$(PYTHON) -m ivmon.kitcells prune $@

verilog: $(BUILT_VERILOG)

$(BUILT_VERILOG) &: build/lib/ivmon__tt_025C_1v28.lib ivmon/verilog.py
	$(PYTHON) -m ivmon.verilog build/lib/ivmon__tt_025C_1v28.lib --out build/verilog

views: lib verilog
	cp $(LIBS) $(KIT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/

# CHECKS
abutment: gds
	$(PYTHON) -m ivmon.abut

unit:
	$(PYTHON) -m pytest -q -m "not bench" tests

# second simulations of the committed Liberty
second:
	$(PYTHON) -m pytest -q -s -m bench tests

# a cell without a plan has no netlist yet, and the bench fails it by name
function: $(filter $(EXTRACTED),$(FUNCTION_CELLS:%=build/extracted/%.spice))
	$(PYTHON) benches/function/run_function.py

check: gds extract verilog
	signoff run signoff/ivmon.toml

test: gds extract verilog
	@$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(call timed,second simulations,$(MAKE) --no-print-directory second)
	@$(call timed,function benches,$(MAKE) --no-print-directory function)
	@$(call timed,abutment,$(MAKE) --no-print-directory abutment)
	@$(call timed,sign-off,$(MAKE) --no-print-directory check)

clean:
	rm -rf build
