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

.PHONY: all setup gds lef extract lib verilog views block block-report abutment unit second timing function check test clean

all: setup
	@$(call timed,cells,$(MAKE) --no-print-directory -j$(JOBS) gds extract)
	@$(call timed,characterisation,$(MAKE) --no-print-directory lib verilog)
	@$(call timed,block flow,$(MAKE) --no-print-directory block)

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
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)

lib: $(LIBS) $(KIT_LIB)

$(LIBS) &: $(EXTRACTED) $(wildcard cells/*.pins.toml) ivmon/characterise.py ivmon/liberty.py ivmon/spice.py
	$(PYTHON) -m ivmon.characterise --jobs $(JOBS)

# the block's kit cells at tt_025C_1v28, which the kit has no Liberty for
$(KIT_LIB): block/kit_cells.txt signoff/ivmon.toml ivmon/kitcells.py ivmon/characterise.py ivmon/liberty.py ivmon/spice.py
	$(PYTHON) -m ivmon.kitcells characterise --jobs $(JOBS) --out $@

verilog: $(BUILT_VERILOG)

$(BUILT_VERILOG) &: build/lib/ivmon__tt_025C_1v28.lib ivmon/verilog.py
	$(PYTHON) -m ivmon.verilog build/lib/ivmon__tt_025C_1v28.lib --out build/verilog

views: lib verilog
	cp $(LIBS) $(KIT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/

# BLOCK
# The flow runs from a copy of the sky130hd platform outside FLOW_HOME, whose Liberty is the
# kit's ss_n40C_1v28 one cut down to block/kit_cells.txt.
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
KIT_SS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
BLOCK_RUN := build/block
BLOCK_PLATFORM := $(BLOCK_RUN)/platform
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/pipe_err/base
FLOW = TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$(JOBS)

$(BLOCK_PLATFORM)/config.mk: block/kit_cells.txt $(KIT_SS_LIB) ivmon/kitcells.py
	rm -rf $(BLOCK_PLATFORM) && mkdir -p $(BLOCK_RUN)
	cp -rL $(FLOW_HOME)/platforms/sky130hd $(BLOCK_PLATFORM)
	rm $(BLOCK_PLATFORM)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(PYTHON) -m ivmon.kitcells prune --cells block/kit_cells.txt --kit $(KIT_SS_LIB) \
		$(BLOCK_PLATFORM)/lib/ivmon_kit__ss_n40C_1v28.lib
	sed -i 's#lib/sky130_fd_sc_hd__tt_025C_1v80.lib#lib/ivmon_kit__ss_n40C_1v28.lib#' $(BLOCK_PLATFORM)/config.mk
	grep -q 'lib/ivmon_kit__ss_n40C_1v28.lib' $(BLOCK_PLATFORM)/config.mk

$(BLOCK_RESULTS)/6_final.odb: $(BLOCK_PLATFORM)/config.mk $(GDS) $(wildcard block/*) lib/ivmon.sdc \
		$(wildcard lib/*.lib) $(wildcard lef/*.lef)
	rm -rf $(BLOCK_RUN)/results $(BLOCK_RUN)/logs $(BLOCK_RUN)/reports $(BLOCK_RUN)/objects
	$(FLOW) finish

block: $(BLOCK_RESULTS)/6_final.odb

# pin access of every master, from the detailed router's log
ROUTE_LOG ?= $(BLOCK_RUN)/logs/sky130hd/pipe_err/base/5_2_route.log
BLOCK_NETLIST ?= $(BLOCK_RESULTS)/6_final.v
BLOCK_REPORT ?= build/block_report.txt

block-report: block
	$(PYTHON) -m ivmon.blockreport --log $(ROUTE_LOG) --netlist $(BLOCK_NETLIST) \
		--lef $(wildcard lef/*.lef) --out $(BLOCK_REPORT)

# CHECKS
abutment: gds
	$(PYTHON) -m ivmon.abut

unit:
	$(PYTHON) -m pytest -q -m "not bench" tests

# second simulations of the committed Liberty
second:
	IVMON_JOBS=$(JOBS) $(PYTHON) -m pytest -q -s -m bench --ignore=tests/test_timing_rules.py tests

# lib/ivmon.sdc on the routed block at each corner, with its planted violations
timing:
	IVMON_BLOCK_RESULTS=$(abspath $(BLOCK_RESULTS)) IVMON_BLOCK_PLATFORM=$(abspath $(BLOCK_PLATFORM)) \
		$(PYTHON) -m pytest -q -s tests/test_timing_rules.py

# a cell without a plan has no netlist yet, and the bench fails it by name
function: $(filter $(EXTRACTED),$(FUNCTION_CELLS:%=build/extracted/%.spice))
	$(PYTHON) benches/function/run_function.py

check: gds extract verilog block
	signoff run signoff/ivmon.toml

test: gds extract verilog block
	@$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(call timed,second simulations,$(MAKE) --no-print-directory second)
	@$(call timed,timing rules,$(MAKE) --no-print-directory timing)
	@$(call timed,function benches,$(MAKE) --no-print-directory function)
	@$(call timed,abutment,$(MAKE) --no-print-directory abutment)
	@$(call timed,block report,$(MAKE) --no-print-directory block-report)
	@$(call timed,sign-off,$(MAKE) --no-print-directory check)


clean:
	rm -rf build
