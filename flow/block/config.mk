# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of the routed block
# ----------------------------------------------------------------------------
# Run through `make block`, which writes the netlist and passes the cell list.

HAZEL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
HAZEL_BUILD ?= $(HAZEL_ROOT)/build
ifeq ($(strip $(HAZEL_CELLS)),)
$(error HAZEL_CELLS is empty; run the flow through `make block`)
endif
ifeq ($(strip $(CORE_UTILIZATION)),)
$(error CORE_UTILIZATION is not set; run the flow through `make block`)
endif

export DESIGN_NAME         = hazel_ring_block
export DESIGN_NICKNAME     = block
export PLATFORM            = sky130hd

# ---- netlist and constraints ----------------------------------------------

# The generated netlist holds library cells only, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(HAZEL_BUILD)/block/block.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(HAZEL_ROOT)/flow/block/constraint.sdc

# ---- the library, as just built -------------------------------------------

export ADDITIONAL_LEFS     = $(HAZEL_CELLS:%=$(HAZEL_BUILD)/lef/%.lef)
export ADDITIONAL_GDS      = $(HAZEL_CELLS:%=$(HAZEL_BUILD)/gds/%.gds)
export ADDITIONAL_LIBS     = $(HAZEL_BUILD)/lib/hazel_ring__tt_025C_1v80.lib

# ---- floorplan and placement ----------------------------------------------

# Every input that no output within eight cells can feed, and every unread
# output, is a port: 128 at 65% utilisation, more than the die's edges hold at
# the default of two tracks between pins, so pins may sit on every track.
export PLACE_PINS_ARGS     = -min_distance 1 -min_distance_in_tracks

# The resizer may swap an inverter for the kit's of the same size; the block
# exists to route the library's own cells, so their instances are kept.
export PRE_FLOORPLAN_TCL   = $(HAZEL_ROOT)/flow/block/keep.tcl
export PRE_PDN_TCL         = $(HAZEL_ROOT)/flow/block/release.tcl
export POST_PDN_TCL        = $(HAZEL_ROOT)/flow/block/keep.tcl
