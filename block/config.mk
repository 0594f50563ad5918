BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
IVMON_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

# DESIGN
export PLATFORM = sky130hd
export PLATFORM_DIR = $(IVMON_DIR)/build/block/platform
export DESIGN_NAME = pipe_err
export VERILOG_FILES = $(BLOCK_DIR)/pipe_err.v
export SDC_FILE = $(IVMON_DIR)/lib/ivmon.sdc

# CLOCK
# lib/ivmon.sdc reads these. The high phase is edff's detection window, and the short adder
# paths into edff's D are padded past its falling edge at both corners. Padding for a 5 ns high
# phase that holds at tt_025C_1v28 took more buffers than the resizer may insert.
export IVMON_CLOCK_PORT = clk
export IVMON_CLOCK_PERIOD = 20.0
export IVMON_CLOCK_HIGH = 2.5
export ABC_CLOCK_PERIOD_IN_PS = 20000
# At ss_n40C_1v28 edff_1's window closes 0.78 ns after the falling edge (hold_falling of a
# rising D, CLK 0.82 ns, D 0.33 ns) and its D to ERR rise takes 4.36 ns (D 0.33 ns, 95 fF),
# which leaves 20 - 3.28 - 4.36 = 12.36 ns for the route from ERR and the collector's setup,
# which OpenSTA takes off itself. The least CLK to ERR arc there is tdff_1's rise, 2.66 ns at
# the first table point.
export IVMON_ERR_MAX_DELAY = 15.02

# IVMON VIEWS
IVMON_CELLS = cnff_1 edff_1 errsticky4_1 tdff_1
export ADDITIONAL_SITES = ivmon_dbl
export ADDITIONAL_LEFS = $(IVMON_DIR)/lef/ivmon_site.lef $(foreach cell,$(IVMON_CELLS),$(IVMON_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(IVMON_CELLS),$(IVMON_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(IVMON_DIR)/lib/ivmon__ss_n40C_1v28.lib

# CORNERS
# Setup is met at ss_n40C_1v28, and hold is repaired at both corners.
export CORNERS = ss tt
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/ivmon_kit__ss_n40C_1v28.lib $(IVMON_DIR)/lib/ivmon__ss_n40C_1v28.lib
export TT_LIB_FILES = $(IVMON_DIR)/lib/ivmon_kit__tt_025C_1v28.lib $(IVMON_DIR)/lib/ivmon__tt_025C_1v28.lib

# KIT CELLS
# The flow has no list of allowed cells, so every kit cell but those of block/kit_cells.txt
# is a dont-use cell. With the adder map empty, the flow itself adds only cells of that list.
KIT_CELLS := $(shell cat $(BLOCK_DIR)/kit_cells.txt)
ALL_KIT_CELLS := $(shell sed -nE 's/^\s*cell \("(sky130_fd_sc_hd__[^"]+)"\).*/\1/p' \
    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib)
export DONT_USE_CELLS = $(filter-out $(KIT_CELLS),$(ALL_KIT_CELLS))
export ADDER_MAP_FILE =

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
# the resizer's hold repair estimates the routes, and the routed SPEF came out 32 ps short of
# tdff's hold at ss_n40C_1v28, so it pads with a margin
export HOLD_SLACK_MARGIN = 0.1
export PWR_NETS_VOLTAGES = VDD 1.28

# FLOW WORKAROUNDS
# pdngen takes its followpin pitch from the first row, and the ivmon_dbl rows are made first,
# so VDD would land on every second VGND rail. The rows are taken out while the grid is built.
export PRE_PDN_TCL = $(BLOCK_DIR)/pdn_rows_hide.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/pdn_rows_restore.tcl
# write_ref_sdc.tcl defines each clock again with -period only, which moves the falling edge
export POST_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/clock_restore.tcl
